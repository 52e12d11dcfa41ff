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
CONFIG = mc.ROOT / "tests" / "cases" / "mc" / "mc.toml"
TT = acceptance.POINTS[0]
SS_LO = acceptance.POINTS[1]

THD, WINDOW, SETTING, SETTLE, GAIN = CRITERIA


def folder(tmp_path):
    copied = tmp_path / "reports"
    shutil.copytree(CASES, copied)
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


def note(reports, tmp_path, status=0):
    out = tmp_path / "mismatch.md"
    with pytest.raises(SystemExit) as stopped:
        acceptance.main(["table", str(reports), "--command", "make acceptance", "--config", str(CONFIG),
                         "--out", str(out)])
    assert stopped.value.code == status
    return out.read_text()


def failure(reports, tmp_path, match):
    out = tmp_path / "mismatch.md"
    out.write_text("an earlier note")
    with pytest.raises(SystemExit, match=match):
        acceptance.main(["table", str(reports), "--command", "make acceptance", "--config", str(CONFIG),
                         "--out", str(out)])
    assert not out.exists()


def pattern():
    return np.array([((seed * 7) % 40 - 19.5) / 19.5 for seed in range(40)])


# RUNS

def test_nine_runs_of_forty(capsys):
    with pytest.raises(SystemExit) as stopped:
        acceptance.main(["runs"])
    lines = capsys.readouterr().out.splitlines()

    assert stopped.value.code == 0
    assert len(lines) == 9
    assert lines[0] == "ac tt 27 3.3 40"
    assert "offset ss_lo -40 3.6 40" in lines
    assert "tran fs_lo -40 3.6 40" in lines


# STATISTICS

def test_statistics_by_hand():
    summary = mc.summarize([-4.0, -2.0, 0.0])  # mean -2, sigma 2

    assert THD.statistic(summary) == pytest.approx(4.0)
    assert GAIN.statistic(summary) == pytest.approx(-8.0)
    assert SETTING.statistic(summary) == pytest.approx(8.0)


def test_note_of_fixtures_that_hold(tmp_path):
    text = note(folder(tmp_path), tmp_path)

    assert text.startswith("# Mismatch acceptance of nq_lpf\n")
    assert "Every figure is met at all three points." in text
    assert "from the nine reports of `make acceptance`" in text
    assert "at commit 1c88770." in text
    assert f"`{acceptance.SCRIPT}`" in text
    assert "THD is judged on its dB values, as the acceptance defines it" in text
    # thd_db at tt is -55 + 3 k, and seed 18 holds k = (7 * 17 % 40 - 19.5) / 19.5 = 1
    assert "| thd_db | tt, 27 C, 3.3 V | 40 | -55 |" in text
    assert "| met | -52 | 18 |" in text
    assert "`signoff sim signoff/nq_lpf.toml offset --corner ss_lo --schematic --samples 40 --at temp=-40 " \
           "--at vdd=3.6`" in text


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
    (THD, -40.001, -39.999, False),
    (WINDOW, 49.999, 50.001, False),
    (SETTING, 49.999, 50.001, False),
    (SETTING, 49.999, 50.001, True),
    (SETTLE, 299.999, 300.001, False),
    (GAIN, 30.001, 29.999, False),
]


@pytest.mark.parametrize("criterion, inside, outside, negative", CASES_PAST)
def test_statistic_just_inside_the_limit_is_met(tmp_path, criterion, inside, outside, negative):
    reports = folder(tmp_path)
    set_values(reports, criterion, SS_LO, shifted(criterion, inside, negative))
    text = note(reports, tmp_path)

    assert "Every figure is met" in text


@pytest.mark.parametrize("criterion, inside, outside, negative", CASES_PAST)
def test_statistic_just_past_the_limit_is_missed(tmp_path, capsys, criterion, inside, outside, negative):
    reports = folder(tmp_path)
    set_values(reports, criterion, SS_LO, shifted(criterion, outside, negative))
    text = note(reports, tmp_path, acceptance.MISSED)

    assert "These figures are missed:" in text
    assert f"- {criterion.figure} at ss_lo, -40 C, 3.6 V, {acceptance.STATISTICS[criterion.kind]} " \
           f"{mc.number(outside)} {criterion.unit} against {criterion.limit_text()}" in text
    assert sum("**missed**" in line for line in text.splitlines()) == 1
    assert f"acceptance: missed {criterion.figure} at ss_lo" in capsys.readouterr().err


def test_every_miss_is_listed(tmp_path):
    reports = folder(tmp_path)
    set_values(reports, THD, TT, shifted(THD, -30.0))
    set_values(reports, GAIN, SS_LO, shifted(GAIN, 20.0))
    text = note(reports, tmp_path, acceptance.MISSED)

    assert "- thd_db at tt, 27 C, 3.3 V" in text
    assert "- dc_gain_db at ss_lo, -40 C, 3.6 V" in text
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
    assert f"At ss_lo, -40 C, 3.6 V, seeds 5, 7 did not settle. Without them, mean + 3 sigma of the other 38 " \
           f"samples is {mc.number(mc.summarize(rest).high)} ns." in text
    assert "- cm_settle_ns at ss_lo, -40 C, 3.6 V" in text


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
    failure(reports, tmp_path, r"tran_ss_lo_-40C_3.6V_40runs.json: missing, so the tran bench at ss_lo, -40 C, "
                               r"3.6 V did not finish")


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
    ("vdd", 3.0),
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
    edit(reports, "offset", Point("fs_lo", -40.0, 3.6), lambda samples: samples.pop(key))
    failure(reports, tmp_path, f"offset_fs_lo_-40C_3.6V_40runs.json: {key} missing")


def test_reports_of_two_commits_fail(tmp_path):
    reports = folder(tmp_path)
    edit(reports, "offset", TT, lambda samples: samples.update(commit="fbcd88e"))
    failure(reports, tmp_path, r"the reports name 2 commits \(1c88770, fbcd88e\)")


def test_config_without_the_offset_rows_fails(tmp_path):
    reports = folder(tmp_path)
    config = tmp_path / "bare.toml"
    config.write_text('[[bench]]\nname = "offset"\ndeck = "offset.sp"\n')
    with pytest.raises(SystemExit, match="no offset row of the offset bench"):
        acceptance.main(["table", str(reports), "--command", "make acceptance", "--config", str(config),
                         "--out", str(tmp_path / "mismatch.md")])


# WHOLE SCRIPT

def test_script_rows_and_signoff_verdicts(tmp_path):
    reports = folder(tmp_path)
    edit(reports, "offset", TT, lambda samples: samples.update(signoff_status=1, missed_rows=["offset"]))
    completed = subprocess.run([sys.executable, str(mc.ROOT / "sim" / "acceptance" / "acceptance.py"), "table",
                                str(reports), "--command", "make acceptance", "--config", str(CONFIG),
                                "--out", str(tmp_path / "mismatch.md")], capture_output=True, text=True)

    assert completed.returncode == 0, completed.stderr
    text = (tmp_path / "mismatch.md").read_text()
    assert "| offset | tt, 27 C, 3.3 V | `signoff sim" in text
    assert "| 1 | offset |" in text
    assert "The specification's offset row asks -10 to 10 mV" in text


# The acceptance holds the specification's own limits on samples, so each
# criterion must carry the bound of the row with its figure, and the error at
# the setting the bound of window_cm.
def test_limits_are_the_rows():
    config = mc.read_config(mc.CONFIG)
    bound = {}
    for bench in ("ac", "tran"):
        for row in mc.bench_rows(config, bench):
            bound[row.figure] = (row.minimum, row.maximum, row.unit)
    for criterion in (THD, WINDOW, SETTLE, GAIN):
        minimum, maximum, unit = bound[criterion.figure]
        expected = minimum if criterion.kind == "min" else maximum
        assert (criterion.limit, criterion.unit) == (expected, unit), criterion.figure
    assert (SETTING.limit, SETTING.unit) == (WINDOW.limit, WINDOW.unit)
