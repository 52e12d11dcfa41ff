import json
import shutil
import subprocess
import sys

import numpy as np
import pytest

import acceptance
import mc
from acceptance import CRITERIA, UNSETTLED, Point

CASES = mc.ROOT / "tests" / "cases" / "acceptance"
CONFIG = CASES / "acceptance.toml"
VALUES = CASES / "values.csv"
SCRIPT = mc.ROOT / "sim" / "acceptance" / "acceptance.py"
TT, SS_LO, FS_LO = acceptance.FIXED

THD, WINDOW, SETTING, SETTLE, PHASE, CURRENT, GAIN = CRITERIA

# Worst points of the case's values file beside the fixed points
FS_LO_HOT = Point("fs_lo", 125.0, 3.6)
SS_HOT = Point("ss", 125.0, 3.0)
FS_LO_COLD_HIGH = Point("fs_lo", -40.0, 3.6)

CASE_RUNS = [
    "ac tt 27 3.3 40", "tran tt 27 3.3 40", "offset tt 27 3.3 40",
    "ac ss_lo -40 3.0 40", "tran ss_lo -40 3.0 40", "offset ss_lo -40 3.0 40",
    "ac fs_lo -40 3.0 40", "tran fs_lo -40 3.0 40", "offset fs_lo -40 3.0 40",
    "ac fs_lo 125 3.6 40",
    "ac ss 125 3.0 40", "tran ss 125 3.0 40",
    "ac fs_lo -40 3.6 40",
]


def folder(tmp_path):
    copied = tmp_path / "reports"
    shutil.copytree(CASES / "samples", copied)
    return copied


def path_of(reports, bench, point):
    return reports / (mc.report_name(bench, point.corner, point.temp, point.vdd, 40) + ".json")


def edit(reports, bench, point, change):
    path = path_of(reports, bench, point)
    samples = json.loads(path.read_text())
    change(samples)
    path.write_text(json.dumps(samples))


def set_values(reports, criterion, point, values):
    def change(samples):
        samples["figures"][criterion.figure] = [float(value) for value in values]
    edit(reports, criterion.bench, point, change)


def note(reports, tmp_path, status=0, values=VALUES, options=()):
    out = tmp_path / "mismatch.md"
    with pytest.raises(SystemExit) as stopped:
        acceptance.main(["table", str(reports), "--values", str(values), "--command", "make acceptance",
                         "--config", str(CONFIG), "--out", str(out), *options])
    assert stopped.value.code == status
    return out.read_text()


def failure(reports, tmp_path, match, values=VALUES, config=CONFIG):
    out = tmp_path / "mismatch.md"
    out.write_text("an earlier note")
    with pytest.raises(SystemExit, match=match):
        acceptance.main(["table", str(reports), "--values", str(values), "--command", "make acceptance",
                         "--config", str(config), "--out", str(out)])
    assert not out.exists()


def pattern():
    return np.array([((seed * 7) % 40 - 19.5) / 19.5 for seed in range(40)])


def line_of(text, start):
    return next(line for line in text.splitlines() if line.startswith(start))


# SIGN-OFF VALUES

def values_copy(tmp_path):
    copied = tmp_path / "values.csv"
    shutil.copy(VALUES, copied)
    return copied


def where(point):
    return f"{point.corner} temp={point.temp:.1f} vdd={point.vdd:.1f}"


def set_signoff(path, row, point, value):
    """Give a row's schematic value at a point in a values file."""
    lines = path.read_text().splitlines()
    key = f"{row},{where(point)},"
    found = [index for index, line in enumerate(lines) if line.startswith(key) and line.endswith(",schematic")]
    assert len(found) == 1, key
    name, place, _, unit, netlist = lines[found[0]].split(",")
    lines[found[0]] = ",".join([name, place, str(value), unit, netlist])
    path.write_text("\n".join(lines) + "\n")


def replace(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def points(capsys, values=VALUES, config=CONFIG):
    """Exit status and printed lines of the points step."""
    with pytest.raises(SystemExit) as stopped:
        acceptance.main(["points", str(values), "--config", str(config)])
    return stopped.value.code, capsys.readouterr().out.splitlines()


def worst_of(values, criterion):
    plan = acceptance.make_plan(values, mc.read_config(CONFIG))
    return plan.worst[criterion.figure].point


def test_points_of_the_case(capsys):
    code, lines = points(capsys)

    assert code == 0
    assert lines == CASE_RUNS


def test_fixed_points():
    assert acceptance.FIXED == (Point("tt", 27.0, 3.3), Point("ss_lo", -40.0, 3.0), Point("fs_lo", -40.0, 3.0))


def test_every_run_line_names_a_samples_file_of_the_case():
    for line in CASE_RUNS:
        bench, corner, temp, vdd, runs = line.split()
        name = mc.report_name(bench, corner, float(temp), float(vdd), int(runs)) + ".json"
        assert (CASES / "samples" / name).is_file(), name


def test_worst_points_of_the_case():
    plan = acceptance.make_plan(VALUES, mc.read_config(CONFIG))

    assert {figure: worst.point for figure, worst in plan.worst.items()} == {
        "thd_db": FS_LO, "window_cm_err_mv": FS_LO_HOT, "cm_settle_ns": SS_HOT,
        "excess_phase_deg": FS_LO_COLD_HIGH, "idd_ua": SS_HOT, "dc_gain_db": SS_HOT}
    assert set(plan.count.values()) == {24}
    assert SETTING.figure not in plan.worst


A = Point("tt", -40.0, 3.0)
B = Point("ss", 27.0, 3.6)


@pytest.mark.parametrize("criterion, row, first, second, expected", [
    (WINDOW, "window_cm", 30.0, 31.0, B),
    (WINDOW, "window_cm", 31.0, 30.0, A),
    (THD, "thd", -41.0, -42.0, A),
    (THD, "thd", -42.0, -41.0, B),
    (GAIN, "dc_gain", 20.0, 21.0, A),
    (GAIN, "dc_gain", 21.0, 20.0, B),
])
def test_worst_point_in_both_orders(tmp_path, criterion, row, first, second, expected):
    values = values_copy(tmp_path)
    set_signoff(values, row, A, first)
    set_signoff(values, row, B, second)

    assert worst_of(values, criterion) == expected


@pytest.mark.parametrize("criterion, row, value", [(WINDOW, "window_cm", 30.0), (GAIN, "dc_gain", 20.0)])
def test_worst_point_on_a_tie_takes_the_first_in_the_limits_order(tmp_path, criterion, row, value):
    values = values_copy(tmp_path)
    set_signoff(values, row, B, value)
    set_signoff(values, row, A, value)

    assert worst_of(values, criterion) == A


def test_worst_point_just_above_another(tmp_path):
    values = values_copy(tmp_path)
    set_signoff(values, "excess_phase", A, 4.0001)

    assert worst_of(values, PHASE) == A


def test_new_worst_point_runs_only_its_bench(tmp_path, capsys):
    values = values_copy(tmp_path)
    set_signoff(values, "thd", B, -41.0)
    code, lines = points(capsys, values)

    assert code == 0
    # thd_db is the first figure, so its point comes first after the fixed ones
    assert lines == CASE_RUNS[:9] + ["tran ss 27 3.6 40"] + CASE_RUNS[9:]


def test_worst_point_at_a_fixed_point_adds_no_run(tmp_path, capsys):
    values = values_copy(tmp_path)
    set_signoff(values, "cm_settle", SS_LO, 290.0)
    code, lines = points(capsys, values)

    assert code == 0
    assert "tran ss 125 3.0 40" not in lines
    assert "ac ss 125 3.0 40" in lines
    assert len(lines) == len(CASE_RUNS) - 1


def test_each_bench_and_point_runs_once(capsys):
    _, lines = points(capsys)

    assert len(lines) == len(set(lines))


def test_value_of_another_netlist_is_not_read(tmp_path):
    values = values_copy(tmp_path)
    with open(values, "a") as handle:
        handle.write(f"window_cm,{where(A)},45,mV,extracted\n")

    assert worst_of(values, WINDOW) == FS_LO_HOT


def test_other_rows_are_not_read(tmp_path):
    values = values_copy(tmp_path)
    with open(values, "a") as handle:
        handle.write("tune_low_mc,sf_lo sample 3,9.5,MHz,schematic\n")

    assert worst_of(values, WINDOW) == FS_LO_HOT


def bad_values(tmp_path, capsys, match, values=None, config=CONFIG):
    """The points step must fail with exit 1 and print no run."""
    with pytest.raises(SystemExit) as stopped:
        acceptance.main(["points", str(values or tmp_path / "values.csv"), "--config", str(config)])
    assert isinstance(stopped.value.code, str)
    assert match in stopped.value.code
    assert capsys.readouterr().out == ""


def test_missing_values_file_fails(tmp_path, capsys):
    bad_values(tmp_path, capsys, "missing, so there is no sign-off run", tmp_path / "none.csv")


@pytest.mark.parametrize("text, match", [
    ("", "empty"),
    ("\n\n", "empty"),
    ("\x00\x9f\xff", "not a values file"),
    ("row,where,value\nthd,tt temp=27.0 vdd=3.0,-50\n", "lacks one of"),
    ("SIGNOFF FAIL\n", "lacks one of"),
    ("\x00row,where,value,unit,netlist\n", "lacks one of"),
    ("row,where,value,unit,netlist\n", "row thd has no schematic value"),
])
def test_garbled_values_file_fails(tmp_path, capsys, text, match):
    values = tmp_path / "values.csv"
    values.write_bytes(text.encode("latin-1"))
    bad_values(tmp_path, capsys, match, values)


@pytest.mark.parametrize("old, new, match", [
    ("thd,fs_lo temp=-40.0 vdd=3.0,-45,dB,schematic", "thd,fs_lo temp=-40.0 vdd=3.0,-45,dB", "not 5 fields"),
    ("thd,fs_lo temp=-40.0 vdd=3.0,-45,dB,schematic", "thd,fs_lo temp=-40.0 vdd=3.0,-45,dB,schematic,1",
     "not 5 fields"),
    ("thd,fs_lo temp=-40.0 vdd=3.0,-45,", "thd,fs_lo -40 3.0,-45,", "is not a corner, temperature and supply"),
    ("thd,fs_lo temp=-40.0 vdd=3.0,-45,", "thd,fs_lo temp=cold vdd=3.0,-45,", "is not a corner, temperature"),
    ("thd,fs_lo temp=-40.0 vdd=3.0,-45,", "thd,fs_lo temp=-40.0 vdd=3.0,nan,", "'nan' is not a finite number"),
    ("thd,fs_lo temp=-40.0 vdd=3.0,-45,", "thd,fs_lo temp=-40.0 vdd=3.0,inf,", "'inf' is not a finite number"),
    ("thd,fs_lo temp=-40.0 vdd=3.0,-45,", "thd,fs_lo temp=-40.0 vdd=3.0,,", "'' is not a finite number"),
    ("thd,fs_lo temp=-40.0 vdd=3.0,-45,", "thd,fs_lo temp=-40.0 vdd=3.0,-45 dB,", "is not a finite number"),
    ("thd,fs_lo temp=-40.0 vdd=3.0,-45,dB", "thd,fs_lo temp=-40.0 vdd=3.0,-45,dBc", "unit 'dBc' of row thd"),
    ("thd,fs_lo temp=-40.0 vdd=3.0,", "thd,nokit temp=-40.0 vdd=3.0,", "is not a point of the row"),
    ("thd,fs_lo temp=-40.0 vdd=3.0,", "thd,fs_lo temp=-40.0 vdd=3.3,", "is not a point of the row"),
    ("thd,fs_lo temp=-40.0 vdd=3.0,", "thd,fs_lo temp=-40.0 vdd=3.6,", "row thd at fs_lo, -40 C, 3.6 V given twice"),
    ("thd,fs_lo temp=-40.0 vdd=3.0,-45,dB,schematic\n", "", "row thd has no schematic value at fs_lo, -40 C, 3.0 V"),
    ("thd,fs_lo temp=-40.0 vdd=3.0,-45,dB,schematic", "thd,fs_lo temp=-40.0 vdd=3.0,-45,dB,extracted",
     "row thd has no schematic value at fs_lo, -40 C, 3.0 V"),
])
def test_bad_line_of_the_values_file_fails(tmp_path, capsys, old, new, match):
    values = values_copy(tmp_path)
    replace(values, old, new)
    bad_values(tmp_path, capsys, match, values)


def test_values_file_without_a_row_fails(tmp_path, capsys):
    values = values_copy(tmp_path)
    values.write_text("\n".join(line for line in values.read_text().splitlines()
                                if not line.startswith("supply_current,")) + "\n")
    bad_values(tmp_path, capsys, "row supply_current has no schematic value at tt, -40 C, 3.0 V and 23 more points",
               values)


@pytest.mark.parametrize("old, new, match", [
    ('name = "excess_phase"', 'name = "phase"', "0 spec rows named excess_phase"),
    ('figure = "ac.excess_phase_deg"', 'figure = "ac.excess_phase_signed_deg"', "row excess_phase holds"),
    ('figure = "ac.dc_gain_db"\nmin = 30', 'figure = "ac.dc_gain_db"\nmax = 30',
     "row dc_gain is not bounded by a min alone"),
    ('figure = "ac.window_cm_err_mv"\nmax = 50', 'figure = "ac.window_cm_err_mv"\nmin = 0\nmax = 50',
     "row window_cm is not bounded by a max alone"),
    ('unit = "ns"\nat = {temp = [-40, 27, 125], vdd = [3.0, 3.6]}', 'unit = "ns"',
     "row cm_settle has no list of temperatures and supplies"),
])
def test_config_without_the_rows_of_the_worst_points_fails(tmp_path, capsys, old, new, match):
    config = tmp_path / "acceptance.toml"
    shutil.copy(CONFIG, config)
    replace(config, old, new)
    bad_values(tmp_path, capsys, match, VALUES, config)


@pytest.mark.parametrize("garble, match", [(True, "'NaN' is not a finite number"),
                                            (False, "missing, so there is no sign-off run")])
def test_points_script_fails_with_no_output(tmp_path, garble, match):
    values = tmp_path / "values.csv"
    if garble:
        values_copy(tmp_path)
        replace(values, "thd,fs_lo temp=-40.0 vdd=3.0,-45,", "thd,fs_lo temp=-40.0 vdd=3.0,NaN,")
    completed = subprocess.run([sys.executable, str(SCRIPT), "points", str(values), "--config", str(CONFIG)],
                               capture_output=True, text=True)

    assert completed.returncode == 1
    assert completed.stdout == ""
    assert match in completed.stderr


def test_points_script_of_the_case(tmp_path):
    completed = subprocess.run([sys.executable, str(SCRIPT), "points", str(VALUES), "--config", str(CONFIG)],
                               capture_output=True, text=True)

    assert completed.returncode == 0, completed.stderr
    assert completed.stdout.splitlines() == CASE_RUNS


# Each criterion with a row must find it in the project's configuration, at
# every corner, temperature and supply of the sign-off run.
def test_rows_of_the_worst_points_in_the_configuration():
    config = mc.read_config(mc.CONFIG)
    corners = [corner["name"] for corner in config["corner"]]
    for criterion in CRITERIA:
        if criterion.row is None:
            continue
        row = acceptance.signoff_row(config, criterion)
        assert {point.corner for point in row.points} == set(corners), criterion.row
        assert len(row.points) == len(corners) * 6, criterion.row
        assert row.unit == criterion.unit, criterion.row


# STATISTICS

def test_statistics_by_hand():
    summary = mc.summarize([-4.0, -2.0, 0.0])  # mean -2, sigma 2

    assert THD.statistic(summary) == pytest.approx(4.0)
    assert GAIN.statistic(summary) == pytest.approx(-8.0)
    assert SETTING.statistic(summary) == pytest.approx(8.0)


def test_note_of_fixtures_that_hold(tmp_path):
    text = note(folder(tmp_path), tmp_path)

    assert text.startswith("# Mismatch acceptance of nq_lpf\n")
    assert "Every figure is met at every point where it is judged." in text
    assert "from the 13 reports of `make acceptance`" in text
    assert "at commit 1c88770." in text
    assert f"`{acceptance.SCRIPT}`" in text
    assert "THD is judged on its dB values, as the acceptance defines it" in text
    # thd_db at tt is -55 + 3 k, and seed 18 holds k = (7 * 17 % 40 - 19.5) / 19.5 = 1
    assert "| thd_db | tt, 27 C, 3.3 V | 40 | -55 |" in text
    assert "| met | -52 | 18 |" in text
    assert "`signoff sim signoff/nq_lpf.toml offset --corner ss_lo --schematic --samples 40 --at temp=-40 " \
           "--at vdd=3.0`" in text


def without_schematic(samples):
    samples["command"] = samples["command"].replace(" --schematic", "")


def test_note_names_the_schematic_when_every_run_took_it(tmp_path):
    text = note(folder(tmp_path), tmp_path)
    assert "samples (seeds 1 to 40) of the schematic. Each figure" in text


def test_note_names_the_extracted_cells_when_no_run_took_the_schematic(tmp_path):
    reports = folder(tmp_path)
    for path in reports.glob("*.json"):
        samples = json.loads(path.read_text())
        without_schematic(samples)
        path.write_text(json.dumps(samples))

    text = note(reports, tmp_path)
    assert "of the schematic nq_lpf, which has no layout yet. The ac bench places nq_gm and nq_cmfb itself" in text
    assert "--schematic" not in text


def test_runs_of_both_views_fail_the_note(tmp_path):
    reports = folder(tmp_path)
    edit(reports, "ac", TT, without_schematic)
    failure(reports, tmp_path, "ran with --schematic and others without it")


def test_figures_are_judged_at_their_points(tmp_path):
    text = note(folder(tmp_path), tmp_path)
    judged = {}
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.replace("\\|", "").split("|")[1:-1]]
        if len(cells) == 11 and cells[0] in {criterion.figure for criterion in CRITERIA}:
            judged.setdefault(cells[0], []).append(cells[1])

    fixed = [str(point) for point in acceptance.FIXED]
    assert judged == {
        "thd_db": fixed,
        "window_cm_err_mv": fixed + [str(FS_LO_HOT)],
        "cm_setting_err_mv": fixed,
        "cm_settle_ns": fixed + [str(SS_HOT)],
        "excess_phase_deg": fixed + [str(FS_LO_COLD_HIGH)],
        "idd_ua": fixed + [str(SS_HOT)],
        "dc_gain_db": fixed + [str(SS_HOT)],
    }


def test_points_and_their_reasons_in_the_note(tmp_path):
    text = note(folder(tmp_path), tmp_path)

    assert "| tt, 27 C, 3.3 V | ac, tran, offset | Fixed point |" in text
    assert "| ss_lo, -40 C, 3.0 V | ac, tran, offset | Fixed point |" in text
    assert "| fs_lo, -40 C, 3.0 V | ac, tran, offset | Fixed point, and the worst point of thd_db (-45 dB) |" in text
    assert "| fs_lo, 125 C, 3.6 V | ac | Worst point of window_cm_err_mv (20 mV) |" in text
    assert "| ss, 125 C, 3.0 V | ac, tran | Worst point of cm_settle_ns (250 ns), idd_ua (240 uA) and " \
           "dc_gain_db (40 dB) |" in text
    assert "| fs_lo, -40 C, 3.6 V | ac | Worst point of excess_phase_deg (4 deg) |" in text
    assert "the point among the 24 of a sign-off run where its row's value lay farthest towards the limit" in text


def test_sign_off_run_in_the_note(tmp_path):
    sha = acceptance.digest(VALUES)[:12]
    text = note(folder(tmp_path), tmp_path, options=["--values-source", "build/signoff/nq_lpf/spec/values.csv",
                                                     "--signoff-commit", "4a5b6c7"])

    assert f"`build/signoff/nq_lpf/spec/values.csv` (SHA-256 {sha}), written by the sign-off run on 4a5b6c7." in text


def test_sign_off_run_without_its_commit(tmp_path):
    sha = acceptance.digest(VALUES)[:12]
    text = note(folder(tmp_path), tmp_path)

    assert f"`tests/cases/acceptance/values.csv` (SHA-256 {sha}), written by a sign-off run whose commit was not " \
           "given." in text
    assert str(mc.ROOT) not in text


def test_values_outside_the_project_named_by_file_only(tmp_path):
    outside = tmp_path / "values_elsewhere.csv"
    outside.write_bytes(VALUES.read_bytes())
    sha = acceptance.digest(outside)[:12]
    text = note(folder(tmp_path), tmp_path, values=outside)

    assert f"`values_elsewhere.csv` (SHA-256 {sha})" in text
    assert str(tmp_path) not in text


def test_statistic_in_the_note_matches_the_samples(tmp_path):
    reports = folder(tmp_path)
    values = -5 + 4 * pattern()
    text = note(reports, tmp_path)

    summary = mc.summarize(values)
    line = next(line for line in text.splitlines() if line.startswith("| cm_setting_err_mv | tt,"))
    assert f"| {mc.number(summary.mean)} | {mc.number(summary.sigma)} | \\|mean\\| + 3 sigma | " \
           f"{mc.number(abs(summary.mean) + 3 * summary.sigma)} | at most 50 mV | met |" in line


# LIMITS

def shifted(criterion, value, negative=False):
    """Samples whose statistic is exactly value."""
    values = 2 * pattern()
    summary = mc.summarize(values)
    if criterion.kind == "max":
        return values + value - summary.high
    if criterion.kind == "min":
        return values + value - summary.low
    mean = value - 3 * summary.sigma
    return values - summary.mean + (-mean if negative else mean)


CASES_PAST = [
    (THD, SS_LO, -40.001, -39.999, False),
    (WINDOW, SS_LO, 49.999, 50.001, False),
    (SETTING, SS_LO, 49.999, 50.001, False),
    (SETTING, SS_LO, 49.999, 50.001, True),
    (SETTLE, SS_LO, 299.999, 300.001, False),
    (PHASE, SS_LO, 4.999, 5.001, False),
    (CURRENT, SS_LO, 249.999, 250.001, False),
    (GAIN, SS_LO, 30.001, 29.999, False),
    (WINDOW, FS_LO_HOT, 49.999, 50.001, False),
    (SETTLE, SS_HOT, 299.999, 300.001, False),
    (PHASE, FS_LO_COLD_HIGH, 4.999, 5.001, False),
    (CURRENT, SS_HOT, 249.999, 250.001, False),
    (GAIN, SS_HOT, 30.001, 29.999, False),
]


@pytest.mark.parametrize("criterion, point, inside, outside, negative", CASES_PAST)
def test_statistic_just_inside_the_limit_is_met(tmp_path, criterion, point, inside, outside, negative):
    reports = folder(tmp_path)
    set_values(reports, criterion, point, shifted(criterion, inside, negative))
    text = note(reports, tmp_path)

    assert "Every figure is met" in text


@pytest.mark.parametrize("criterion, point, inside, outside, negative", CASES_PAST)
def test_statistic_just_past_the_limit_is_missed(tmp_path, capsys, criterion, point, inside, outside, negative):
    reports = folder(tmp_path)
    set_values(reports, criterion, point, shifted(criterion, outside, negative))
    text = note(reports, tmp_path, acceptance.MISSED)

    assert "These figures are missed:" in text
    assert f"- {criterion.figure} at {point}, {acceptance.STATISTICS[criterion.kind]} " \
           f"{mc.number(outside)} {criterion.unit} against {criterion.limit_text()}" in text
    assert sum("**missed**" in line for line in text.splitlines()) == 1
    assert f"acceptance: missed {criterion.figure} at {point}" in capsys.readouterr().err


def test_every_miss_is_listed(tmp_path):
    reports = folder(tmp_path)
    set_values(reports, THD, TT, shifted(THD, -30.0))
    set_values(reports, GAIN, SS_LO, shifted(GAIN, 20.0))
    text = note(reports, tmp_path, acceptance.MISSED)

    assert "- thd_db at tt, 27 C, 3.3 V" in text
    assert "- dc_gain_db at ss_lo, -40 C, 3.0 V" in text
    assert sum("**missed**" in line for line in text.splitlines()) == 2


# UNSETTLED SAMPLES

def test_every_sample_settled(tmp_path):
    assert "Every sample's common mode settled within its record" in note(folder(tmp_path), tmp_path)


def test_unsettled_samples_are_named(tmp_path):
    reports = folder(tmp_path)
    values = np.full(40, 200.0)
    values[1::2] = 210.0
    values[[4, 6]] = UNSETTLED
    set_values(reports, SETTLE, SS_LO, values)
    text = note(reports, tmp_path, acceptance.MISSED)

    rest = np.delete(values, [4, 6])
    assert "prints cm_settle_ns = 1e+06 ns" in text
    assert "Every sample's common mode settled" not in text
    assert f"At ss_lo, -40 C, 3.0 V, seeds 5, 7 did not settle. Without them, mean + 3 sigma of the other 38 " \
           f"samples is {mc.number(mc.summarize(rest).high)} ns." in text
    assert "- cm_settle_ns at ss_lo, -40 C, 3.0 V" in text


def test_unsettled_sample_just_under_the_mark_is_not_named(tmp_path):
    reports = folder(tmp_path)
    values = np.full(40, 200.0)
    values[0] = UNSETTLED * (1 - 1e-9)
    set_values(reports, SETTLE, TT, values)

    assert "did not settle" not in note(reports, tmp_path, acceptance.MISSED)


def test_all_but_one_unsettled(tmp_path):
    reports = folder(tmp_path)
    values = np.full(40, UNSETTLED)
    values[9] = 200.0
    set_values(reports, SETTLE, TT, values)
    text = note(reports, tmp_path, acceptance.MISSED)

    assert "seeds 1, 2, 3, 4, 5, 6, 7, 8, 9, 11, 12," in text
    assert "39, 40 did not settle." in text
    assert "Without" not in text


# WORST SAMPLE

@pytest.mark.parametrize("criterion, near, far", [
    (THD, -41.0, -45.0),
    (GAIN, 31.0, 35.0),
    (SETTING, -20.0, 19.0),
    (SETTING, 20.0, -19.0),
])
def test_worst_sample_in_both_orders(criterion, near, far):
    assert criterion.worst([near, far], [1, 2]) == (1, near)
    assert criterion.worst([far, near], [1, 2]) == (2, near)


def test_worst_sample_on_a_tie_takes_the_lower_seed():
    assert SETTING.worst([3.0, -3.0], [1, 2]) == (1, 3.0)
    assert SETTING.worst([-3.0, 3.0], [1, 2]) == (1, -3.0)


@pytest.mark.parametrize("first, second, seed", [(-24.0, 23.0, 5), (23.0, -24.0, 9)])
def test_worst_sample_in_the_note_in_both_orders(tmp_path, first, second, seed):
    reports = folder(tmp_path)
    values = np.full(40, -5.0)
    values[4], values[8] = first, second
    set_values(reports, SETTING, TT, values)
    text = note(reports, tmp_path)

    line = next(line for line in text.splitlines() if line.startswith("| cm_setting_err_mv | tt,"))
    assert line.endswith(f"| -24 | {seed} |")


@pytest.mark.parametrize("first, second, seed", [(-30.0, -31.0, 11), (-31.0, -30.0, 12)])
def test_worst_thd_and_its_harmonics_in_both_orders(tmp_path, first, second, seed):
    reports = folder(tmp_path)
    thd = np.full(40, -60.0)
    thd[10], thd[11] = first, second
    set_values(reports, THD, TT, thd)
    edit(reports, "tran", TT, lambda samples: samples["figures"].update(
        hd2_db=[-100.0 - index for index in range(40)], hd3_db=[-50.0 - index for index in range(40)]))
    text = note(reports, tmp_path, acceptance.MISSED)

    line = next(line for line in text.splitlines() if line.startswith("| tt, 27 C, 3.3 V |") and "| -30 |" in line)
    assert f"| -30 | {seed} | {-100 - (seed - 1)} | {-50 - (seed - 1)} |" in line


@pytest.mark.parametrize("first, second, seed", [(35.0, 36.0, 3), (36.0, 35.0, 4)])
def test_least_psrr_in_both_orders(tmp_path, first, second, seed):
    reports = folder(tmp_path)
    values = [60.0] * 40
    values[2], values[3] = first, second
    edit(reports, "offset", TT, lambda samples: samples["figures"].update(psrr_db=values))
    text = note(reports, tmp_path)

    line = next(line for line in text.splitlines() if line.startswith("| tt, 27 C, 3.3 V |") and "| 35 |" in line)
    assert line.endswith(f"| 35 | {seed} |")


# FAILURES

def test_missing_report_fails(tmp_path):
    reports = folder(tmp_path)
    path_of(reports, "tran", SS_LO).unlink()
    failure(reports, tmp_path, r"tran_ss_lo_-40C_3V_40runs.json: missing, so the tran bench at ss_lo, -40 C, "
                               r"3.0 V did not finish")


@pytest.mark.parametrize("bench, point", [("ac", FS_LO_HOT), ("tran", SS_HOT), ("ac", FS_LO_COLD_HIGH)])
def test_missing_report_of_a_worst_point_fails(tmp_path, bench, point):
    reports = folder(tmp_path)
    path_of(reports, bench, point).unlink()
    failure(reports, tmp_path, f"missing, so the {bench} bench at {point} did not finish")


@pytest.mark.parametrize("bench, point, figure", [("ac", FS_LO_HOT, "window_cm_err_mv"),
                                                  ("ac", SS_HOT, "idd_ua"), ("ac", SS_HOT, "dc_gain_db"),
                                                  ("tran", SS_HOT, "cm_settle_ns"),
                                                  ("ac", FS_LO_COLD_HIGH, "excess_phase_deg")])
def test_report_of_a_worst_point_without_its_figure_fails(tmp_path, bench, point, figure):
    reports = folder(tmp_path)
    edit(reports, bench, point, lambda samples: samples["figures"].pop(figure))
    failure(reports, tmp_path, f"figure {figure} missing")


# A worst point runs its bench for one figure, so the others need not hold 40
# samples there.
def test_report_of_a_worst_point_needs_only_the_figures_judged_there(tmp_path):
    reports = folder(tmp_path)
    edit(reports, "ac", FS_LO_HOT, lambda samples: samples["figures"].pop("idd_ua"))
    edit(reports, "tran", SS_HOT, lambda samples: samples["figures"].update(thd_db=[1.0]))

    assert "Every figure is met" in note(reports, tmp_path)


@pytest.mark.parametrize("text", ["", "row,where\n", "\x00\x9f\xff"])
def test_garbled_values_file_fails_the_note(tmp_path, text):
    values = tmp_path / "values.csv"
    values.write_bytes(text.encode("latin-1"))
    failure(folder(tmp_path), tmp_path, "values.csv: ", values)


def test_missing_values_file_fails_the_note(tmp_path):
    failure(folder(tmp_path), tmp_path, "missing, so there is no sign-off run", tmp_path / "none.csv")


def test_values_file_of_other_worst_points_fails_the_note(tmp_path):
    values = values_copy(tmp_path)
    set_signoff(values, "excess_phase", B, 4.5)
    failure(folder(tmp_path), tmp_path, "ac_ss_27C_3.6V_40runs.json: missing", values)


def test_missing_folder_fails(tmp_path):
    failure(tmp_path / "none", tmp_path, "missing")


@pytest.mark.parametrize("text", ["", '{"bench": "ac", "corner"', "\x00\x9f\xff", "[1, 2]", "ac tt 40 runs"])
def test_garbled_report_fails(tmp_path, text):
    reports = folder(tmp_path)
    path_of(reports, "ac", TT).write_text(text, errors="surrogateescape")
    failure(reports, tmp_path, "ac_tt_27C_3.3V_40runs.json: not a samples file")


@pytest.mark.parametrize("value", ["NaN", "Infinity", "-Infinity"])
def test_non_finite_value_fails(tmp_path, value):
    reports = folder(tmp_path)
    path = path_of(reports, "tran", TT)
    path.write_text(path.read_text().replace('"thd_db": [', f'"thd_db": [{value}, ', 1))
    failure(reports, tmp_path, "tran_tt_27C_3.3V_40runs.json: not a samples file")


@pytest.mark.parametrize("value", ["1.0", None, True, [1.0]])
def test_value_that_is_not_a_number_fails(tmp_path, value):
    reports = folder(tmp_path)
    edit(reports, "ac", SS_LO, lambda samples: samples["figures"]["dc_gain_db"].__setitem__(7, value))
    failure(reports, tmp_path, "figure dc_gain_db holds .*, not a finite number")


@pytest.mark.parametrize("bench, figure", [("tran", "thd_db"), ("tran", "hd3_db"), ("ac", "window_cm_err_mv"),
                                           ("offset", "cm_setting_err_mv"), ("offset", "psrr_db")])
def test_missing_figure_fails(tmp_path, bench, figure):
    reports = folder(tmp_path)
    edit(reports, bench, TT, lambda samples: samples["figures"].pop(figure))
    failure(reports, tmp_path, f"figure {figure} missing")


@pytest.mark.parametrize("count", [39, 41, 0])
def test_wrong_sample_count_fails(tmp_path, count):
    reports = folder(tmp_path)
    edit(reports, "tran", TT, lambda samples: samples["figures"].update(cm_settle_ns=[100.0] * count))
    failure(reports, tmp_path, "figure cm_settle_ns does not hold 40 samples")


@pytest.mark.parametrize("key, value", [
    ("bench", "tran"),
    ("corner", "ss_lo"),
    ("temp", -40.0),
    ("vdd", 3.6),
    ("runs", 39),
    ("seeds", list(range(2, 42))),
])
def test_report_of_another_run_fails(tmp_path, key, value):
    reports = folder(tmp_path)
    edit(reports, "ac", TT, lambda samples: samples.update({key: value}))
    failure(reports, tmp_path, f"ac_tt_27C_3.3V_40runs.json: {key} is ")


@pytest.mark.parametrize("key", ["commit", "command", "missed_rows", "figures", "signoff_status"])
def test_report_without_a_key_fails(tmp_path, key):
    reports = folder(tmp_path)
    edit(reports, "offset", FS_LO, lambda samples: samples.pop(key))
    failure(reports, tmp_path, f"offset_fs_lo_-40C_3V_40runs.json: {key} missing")


def test_reports_of_two_commits_fail(tmp_path):
    reports = folder(tmp_path)
    edit(reports, "offset", TT, lambda samples: samples.update(commit="fbcd88e"))
    failure(reports, tmp_path, r"the reports name 2 commits \(1c88770, fbcd88e\)")


@pytest.mark.parametrize("name", ["offset", "psrr"])
def test_config_without_the_offset_rows_fails(tmp_path, name):
    config = tmp_path / "acceptance.toml"
    shutil.copy(CONFIG, config)
    replace(config, f'name = "{name}"', 'name = "other"')
    failure(folder(tmp_path), tmp_path, f"no {name} row of the offset bench", config=config)


# WHOLE SCRIPT

def test_script_rows_and_signoff_verdicts(tmp_path):
    reports = folder(tmp_path)
    edit(reports, "offset", TT, lambda samples: samples.update(signoff_status=1, missed_rows=["offset"]))
    completed = subprocess.run([sys.executable, str(SCRIPT), "table", str(reports), "--values", str(VALUES),
                                "--command", "make acceptance", "--config", str(CONFIG),
                                "--out", str(tmp_path / "mismatch.md")], capture_output=True, text=True)

    assert completed.returncode == 0, completed.stderr
    text = (tmp_path / "mismatch.md").read_text()
    assert "| offset | tt, 27 C, 3.3 V | `signoff sim" in text
    assert "| 1 | offset |" in text
    assert "The specification's offset row asks -10 to 10 mV" in text


def test_script_writes_the_note_then_exits_3_on_a_miss(tmp_path):
    reports = folder(tmp_path)
    set_values(reports, PHASE, FS_LO_COLD_HIGH, shifted(PHASE, 6.0))
    completed = subprocess.run([sys.executable, str(SCRIPT), "table", str(reports), "--values", str(VALUES),
                                "--command", "make acceptance", "--config", str(CONFIG),
                                "--out", str(tmp_path / "mismatch.md")], capture_output=True, text=True)

    assert completed.returncode == acceptance.MISSED
    assert "- excess_phase_deg at fs_lo, -40 C, 3.6 V, mean + 3 sigma 6 deg" in (tmp_path / "mismatch.md").read_text()
    assert "acceptance: missed excess_phase_deg at fs_lo, -40 C, 3.6 V" in completed.stderr


def test_script_with_a_garbled_report_writes_no_note(tmp_path):
    reports = folder(tmp_path)
    path_of(reports, "ac", SS_HOT).write_text("{")
    out = tmp_path / "mismatch.md"
    out.write_text("an earlier note")
    completed = subprocess.run([sys.executable, str(SCRIPT), "table", str(reports), "--values", str(VALUES),
                                "--command", "make acceptance", "--config", str(CONFIG), "--out", str(out)],
                               capture_output=True, text=True)

    assert completed.returncode == 1
    assert not out.exists()


# The acceptance holds the specification's own limits on samples, so each
# criterion must carry the bound of the row with its figure, and the error at
# the setting the bound of window_cm.
def test_limits_are_the_rows():
    config = mc.read_config(mc.CONFIG)
    bound = {}
    for bench in ("ac", "tran"):
        for row in mc.bench_rows(config, bench):
            bound[row.figure] = (row.minimum, row.maximum, row.unit)
    for criterion in (THD, WINDOW, SETTLE, PHASE, CURRENT, GAIN):
        minimum, maximum, unit = bound[criterion.figure]
        expected = minimum if criterion.kind == "min" else maximum
        assert (criterion.limit, criterion.unit) == (expected, unit), criterion.figure
    assert (SETTING.limit, SETTING.unit) == (WINDOW.limit, WINDOW.unit)


# UNMEASURED ROWS

def without_row(tmp_path, name):
    values = values_copy(tmp_path)
    values.write_text("\n".join(line for line in values.read_text().splitlines()
                                if not line.startswith(f"{name},")) + "\n")
    return values


def test_unmeasured_row_is_judged_at_the_fixed_points_only(tmp_path):
    values = without_row(tmp_path, "thd")
    plan = acceptance.make_plan(values, mc.read_config(CONFIG), ["thd"])

    assert "thd_db" not in plan.worst
    assert plan.unmeasured == ("thd",)
    assert "window_cm_err_mv" in plan.worst


def test_unmeasured_row_with_values_fails(tmp_path, capsys):
    with pytest.raises(SystemExit) as stopped:
        acceptance.main(["points", str(VALUES), "--config", str(CONFIG), "--unmeasured", "thd"])
    assert "row thd is given as unmeasured but has" in stopped.value.code
    assert capsys.readouterr().out == ""


def test_unknown_unmeasured_row_fails(tmp_path, capsys):
    values = without_row(tmp_path, "thd")
    with pytest.raises(SystemExit) as stopped:
        acceptance.main(["points", str(values), "--config", str(CONFIG), "--unmeasured", "gain_margin"])
    assert "--unmeasured gain_margin: no judged row" in stopped.value.code
    assert capsys.readouterr().out == ""


def test_row_missing_without_the_option_still_fails(tmp_path, capsys):
    values = without_row(tmp_path, "thd")
    bad_values(tmp_path, capsys, "row thd has no schematic value", values)
