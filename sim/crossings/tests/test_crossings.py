import shutil

import pytest

import crossings
from crossings import CrossingError, Point, Row

CASES = crossings.ROOT / "tests" / "cases" / "crossings"
CONFIG = CASES / "crossings.toml"
POINTS = [Point(corner, temp, 3.6) for corner in ("tt_lo", "tt_hi") for temp in (-40.0, 125.0)]

MAX_ROW = Row("current", "ac", "idd_ua", None, 220, "uA")
MIN_ROW = Row("gain", "ac", "dc_gain_db", 35, None, "dB")
NEGATIVE_MAX_ROW = Row("thd", "tran", "thd_db", None, -45, "dB")
TWO_SIDED_ROW = Row("offset", "ac", "vos_mv", -10, 10, "mV")


def folder_name(point):
    return f"{point.corner}_temp_{point.temp}_vdd_{point.vdd}"


def case(tmp_path):
    """The case run: signoff's output, its values.csv and a run folder for
    every bench at every point."""
    folder = tmp_path / "signoff"
    (folder / "spec").mkdir(parents=True)
    shutil.copy(CASES / "values.csv", folder / "spec" / "values.csv")
    shutil.copy(CASES / "signoff_output.txt", tmp_path / "signoff.log")
    for bench in crossings.BENCHES:
        for point in POINTS:
            run = folder / "spec" / bench / folder_name(point)
            run.mkdir(parents=True)
            (run / "run.log").write_text("Note: Simulation executed from .control section\n")
    return folder


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def table(tmp_path, status=0, config=CONFIG, vdds="3.6"):
    """Exit status of the table command and the table, or None where none was written."""
    out = tmp_path / "crossings.md"
    with pytest.raises(SystemExit) as ended:
        crossings.main(["table", str(tmp_path / "signoff"), "--config", str(config), "--temps=-40,125",
                        f"--vdds={vdds}", "--signoff-output", str(tmp_path / "signoff.log"),
                        "--signoff-status", str(status), "--out", str(out)])
    return ended.value.code, out.read_text() if out.is_file() else None


def failure(tmp_path, match, status=0, **options):
    code, text = table(tmp_path, status, **options)
    assert isinstance(code, str), f"exit {code}, expected a failure"
    assert match in code
    assert text is None


def mark_missed(tmp_path, row, value, where):
    """signoff's verdict on a missed row, as it prints it."""
    edit(tmp_path / "signoff.log", f"row {row}, met", f"row {row}, missed")
    path = tmp_path / "signoff" / "spec" / "values.csv"
    lines = path.read_text().splitlines()
    for index, line in enumerate(lines):
        name, point, _, unit, netlist = line.split(",")
        if name == row and point == where:
            lines[index] = ",".join([name, point, value, unit, netlist])
    path.write_text("\n".join(lines) + "\n")


# CORNER SET

def write_config(tmp_path, corners):
    text = 'include = "tests/cases/crossings/crossings.limits.toml"\n'
    for name, process, passive in corners:
        text += (f'\n[[corner]]\nname = "{name}"\nprocess = "{process}"\nvdd = 3.3\ntemp = 27\n'
                 f'res = "{passive}"\ncap = "{passive}"\n')
    path = tmp_path / "config.toml"
    path.write_text(text)
    return path


def test_case_corners_are_the_lacking_pairs():
    assert [corner.name for corner in crossings.check_crossings(CONFIG)] == ["tt_lo", "tt_hi"]


def test_project_corners_are_the_lacking_pairs():
    corners = crossings.check_crossings(crossings.CONFIG)

    assert {(corner.process, corner.res) for corner in corners} == {
        ("tt", "low"), ("tt", "high"), ("ff", "high"), ("sf", "high"), ("fs", "high")}


def test_corners_command_prints_the_names(capsys):
    with pytest.raises(SystemExit) as ended:
        crossings.main(["corners", str(CONFIG)])

    assert ended.value.code == 0
    assert capsys.readouterr().out == "tt_lo,tt_hi\n"


def test_one_crossing_lacking_fails(tmp_path):
    config = write_config(tmp_path, [("tt_lo", "tt", "low")])
    with pytest.raises(CrossingError, match="tt with res and cap high is lacking"):
        crossings.check_crossings(config)


def test_one_crossing_held_already_fails(tmp_path):
    config = write_config(tmp_path, [("tt_lo", "tt", "low"), ("tt_hi", "tt", "high"), ("ss_hi", "ss", "high")])
    with pytest.raises(CrossingError, match=r"corner ss_hi \(ss with res and cap high\) is held by the included"):
        crossings.check_crossings(config)


def test_crossing_twice_fails(tmp_path):
    config = write_config(tmp_path, [("tt_lo", "tt", "low"), ("tt_hi", "tt", "high"), ("tt_low", "tt", "low")])
    with pytest.raises(CrossingError, match="corners tt_lo and tt_low are both tt with res and cap low"):
        crossings.check_crossings(config)


def test_mixed_passives_fail(tmp_path):
    config = write_config(tmp_path, [("tt_lo", "tt", "low"), ("tt_hi", "tt", "high")])
    edit(config, 'cap = "high"', 'cap = "low"')
    with pytest.raises(CrossingError, match="corner tt_hi has res high and cap low"):
        crossings.check_crossings(config)


def test_corner_without_passives_fails(tmp_path):
    config = write_config(tmp_path, [("tt_lo", "tt", "low"), ("tt_hi", "tt", "high")])
    edit(config, 'res = "high"\ncap = "high"\n', "")
    with pytest.raises(CrossingError, match="corner tt_hi has res None and cap None"):
        crossings.check_crossings(config)


def test_unknown_process_fails(tmp_path):
    config = write_config(tmp_path, [("tt_lo", "tt", "low"), ("nokit_hi", "nokit", "high")])
    with pytest.raises(CrossingError, match="corner nokit_hi has process 'nokit'"):
        crossings.check_crossings(config)


def test_corner_set_failure_stops_the_table(tmp_path):
    case(tmp_path)
    config = write_config(tmp_path, [("tt_lo", "tt", "low")])
    failure(tmp_path, "is lacking", config=config)


# ROWS

def test_binding_rows_of_the_limits_file():
    rows = crossings.binding_rows(crossings.read_tables(CONFIG))

    assert rows == [MAX_ROW, MIN_ROW, NEGATIVE_MAX_ROW]
    assert [row.limit() for row in rows] == ["at most 220 uA", "at least 35 dB", "at most -45 dB"]


def test_sampled_row_is_left_out():
    sampled = {"name": "low_mc", "figure": "ac.fc_min_mhz", "max": 10, "unit": "MHz", "samples": 40}
    plain = {"name": "low", "figure": "ac.fc_min_mhz", "max": 10, "unit": "MHz"}

    rows = crossings.binding_rows([{"spec": [sampled, plain]}])

    assert [row.name for row in rows] == ["low"]


def test_project_rows_are_the_ac_and_tran_rows():
    rows = crossings.binding_rows(crossings.read_tables(crossings.CONFIG))

    assert [row.name for row in rows] == ["supply_current", "tune_low", "tune_high", "tune_ratio", "window_cm",
                                          "dc_gain", "excess_phase", "thd", "fc_xcheck", "cm_settle", "startup"]


@pytest.mark.parametrize("row, middle, inside, outside", [
    (MAX_ROW, 100.0, 220.0, 220.001),
    (MIN_ROW, 40.0, 35.0, 34.999),
    (NEGATIVE_MAX_ROW, -60.0, -45.0, -44.999),
    (TWO_SIDED_ROW, 0.0, 10.0, 10.001),
    (TWO_SIDED_ROW, 0.0, -10.0, -10.001),
])
def test_value_just_past_the_limit(row, middle, inside, outside):
    values = dict(zip(POINTS, [middle, inside, middle, middle]))
    found = crossings.worst(row, values, POINTS)
    assert found.met and found.point == POINTS[1]

    values[POINTS[1]] = outside
    found = crossings.worst(row, values, POINTS)
    assert not found.met
    assert found.margin == pytest.approx(-0.001)


@pytest.mark.parametrize("row, near, far", [
    (MAX_ROW, 200.0, 150.0),
    (MIN_ROW, 36.0, 40.0),
    (NEGATIVE_MAX_ROW, -46.0, -60.0),
    (TWO_SIDED_ROW, 9.0, -8.5),
    (TWO_SIDED_ROW, -9.0, 8.5),
])
def test_worst_of_unequal_values_in_both_orders(row, near, far):
    pair = POINTS[:2]
    forward = crossings.worst(row, dict(zip(pair, [near, far])), pair)
    backward = crossings.worst(row, dict(zip(pair, [far, near])), pair)

    assert (forward.point, forward.value) == (pair[0], near)
    assert (backward.point, backward.value) == (pair[1], near)


def test_tie_goes_to_the_first_point():
    values = dict(zip(POINTS, [200.0, 210.0, 210.0, 100.0]))
    assert crossings.worst(MAX_ROW, values, POINTS).point == POINTS[1]


# TABLE

def test_table_of_the_case(tmp_path):
    case(tmp_path)
    code, text = table(tmp_path)

    assert code == 0
    assert "| tt_lo | tt | low |" in text
    assert "| current | ac.idd_ua | at most 220 uA | 210 | tt_hi 125 C 3.6 V | 10 | met |" in text
    assert "| gain | ac.dc_gain_db | at least 35 dB | 40.5 | tt_lo 125 C 3.6 V | 5.5 | met |" in text
    assert "| thd | tran.thd_db | at most -45 dB | -48 | tt_hi -40 C 3.6 V | 3 | met |" in text
    assert "| tt_hi | 125 | 3.6 | 210 | 41 |" in text
    assert "| tt_lo | 125 | 3.6 | -62 |" in text
    assert "merit" not in text


@pytest.mark.parametrize("command, view", [
    ("signoff sim cfg ac tran --corner tt_lo --samples 0", "with the extracted nq_gm and nq_cmfb in the ac bench,"),
    ("signoff sim cfg ac tran --corner tt_lo --schematic --samples 0", "The ac and tran benches on the schematic at"),
])
def test_table_names_the_view_from_the_command(tmp_path, command, view):
    case(tmp_path)
    out = tmp_path / "crossings.md"
    with pytest.raises(SystemExit):
        crossings.main(["table", str(tmp_path / "signoff"), "--config", str(CONFIG), "--temps=-40,125",
                        "--vdds=3.6", "--signoff-output", str(tmp_path / "signoff.log"),
                        "--signoff-status", "0", "--out", str(out), "--command", command])
    assert view in out.read_text()


def test_table_without_a_command_names_no_view(tmp_path):
    case(tmp_path)
    code, text = table(tmp_path)
    assert code == 0
    assert "The ac and tran benches on the netlists that signoff simulated at" in text
    assert "extracted" not in text


def test_worst_in_the_table_in_both_orders(tmp_path):
    case(tmp_path)
    values = tmp_path / "signoff" / "spec" / "values.csv"
    edit(values, "current,tt_hi temp=125.0 vdd=3.6,210", "current,tt_hi temp=125.0 vdd=3.6,120")
    edit(values, "current,tt_hi temp=-40.0 vdd=3.6,120", "current,tt_hi temp=-40.0 vdd=3.6,210")

    assert "| current | ac.idd_ua | at most 220 uA | 210 | tt_hi -40 C 3.6 V | 10 | met |" in table(tmp_path)[1]


@pytest.mark.parametrize("row, value, where, shown", [
    ("current", "220.01", "tt_lo temp=-40.0 vdd=3.6", "| current | ac.idd_ua | at most 220 uA | 220.01 | "
                                                       "tt_lo -40 C 3.6 V | -0.01 | **missed** |"),
    ("gain", "34.99", "tt_hi temp=-40.0 vdd=3.6", "| gain | ac.dc_gain_db | at least 35 dB | 34.99 | "
                                                  "tt_hi -40 C 3.6 V | -0.01 | **missed** |"),
    ("thd", "-44.99", "tt_lo temp=125.0 vdd=3.6", "| thd | tran.thd_db | at most -45 dB | -44.99 | "
                                                  "tt_lo 125 C 3.6 V | -0.01 | **missed** |"),
])
def test_missed_row_writes_the_table_and_exits_3(tmp_path, capsys, row, value, where, shown):
    case(tmp_path)
    mark_missed(tmp_path, row, value, where)
    code, text = table(tmp_path, status=1)

    assert code == crossings.MISSED == 3
    assert shown in text
    assert f"**{value}**" in text
    assert f"crossings: missed {row} ({value} at" in capsys.readouterr().err


def test_table_of_an_earlier_run_is_removed_on_failure(tmp_path):
    case(tmp_path)
    assert table(tmp_path)[0] == 0
    (tmp_path / "signoff.log").unlink()
    failure(tmp_path, "signoff.log: missing")


# SIGNOFF OUTPUT

def test_voided_run_fails(tmp_path):
    case(tmp_path)
    edit(tmp_path / "signoff.log", "tran tt_hi temp=125.0 vdd=3.6: vc_10mhz_v=1.3859, fc_step_mhz=9.9939, thd_db=-61",
         "tran tt_hi temp=125.0 vdd=3.6: ngspice: Error: no such vector v(outq).; "
         "see build/crossings/signoff/spec/tran/tt_hi_temp_125.0_vdd_3.6/run.log")
    failure(tmp_path, "run tran at tt_hi 125 C 3.6 V voided: ngspice: Error: no such vector", status=1)


def test_run_missing_in_the_output_fails(tmp_path):
    case(tmp_path)
    edit(tmp_path / "signoff.log", "ac tt_lo temp=125.0 vdd=3.6:", "ac tt_hi temp=125.0 vdd=3.6:")
    failure(tmp_path, "run ac at tt_hi 125 C 3.6 V printed twice")

    case(tmp_path / "again")
    path = tmp_path / "again" / "signoff.log"
    path.write_text("".join(line for line in path.read_text().splitlines(True)
                            if not line.startswith("ac tt_lo temp=125.0")))
    failure(tmp_path / "again", "run ac at tt_lo 125 C 3.6 V missing")


def test_run_at_a_point_not_asked_for_fails(tmp_path):
    case(tmp_path)
    failure(tmp_path, "tt_lo -40 C 3.6 V is not one of the points asked for", vdds="3.0")


def test_row_not_measured_fails(tmp_path):
    case(tmp_path)
    edit(tmp_path / "signoff.log", "row gain, met on the schematic: 40.5 dB (at least 35)",
         "row gain, not measured: 1 of 4 runs gave no value: at tt_lo temp=125.0 vdd=3.6")
    failure(tmp_path, "row gain not measured", status=1)


@pytest.mark.parametrize("line", [
    "SIGNOFF ERROR: there is no corner tt_lo; there are tt, ss, ff, sf, fs",
    "Traceback (most recent call last):",
    "run ac tt_lo failed: ngspice exited with 1",
])
def test_line_of_another_kind_fails(tmp_path, line):
    case(tmp_path)
    with open(tmp_path / "signoff.log", "a") as handle:
        handle.write(line + "\n")
    failure(tmp_path, "not a run, a row or its closing line")


def test_output_without_closing_line_fails(tmp_path):
    case(tmp_path)
    edit(tmp_path / "signoff.log", "Not a sign-off.", "row merit, measured on the schematic: 0.28 S/W.")
    failure(tmp_path, "no closing line")


def test_empty_output_fails(tmp_path):
    case(tmp_path)
    (tmp_path / "signoff.log").write_text("\n")
    failure(tmp_path, "signoff.log: empty")


def test_exit_without_a_missed_row_fails(tmp_path):
    case(tmp_path)
    failure(tmp_path, "signoff sim exited with 1 and missed no row", status=1)


def test_verdict_against_the_figures_fails(tmp_path):
    case(tmp_path)
    edit(tmp_path / "signoff.log", "row thd, met", "row thd, missed")
    failure(tmp_path, "row thd: signoff sim says missed, the figures say met", status=1)


def test_missing_verdict_fails(tmp_path):
    case(tmp_path)
    edit(tmp_path / "signoff.log", "row current, met on the schematic", "row currant, met on the schematic")
    failure(tmp_path, "no verdict on row current")


# RUN FOLDERS

def test_missing_run_folder_fails(tmp_path):
    case(tmp_path)
    shutil.rmtree(tmp_path / "signoff" / "spec" / "ac" / "tt_hi_temp_-40.0_vdd_3.6")
    failure(tmp_path, "run ac at tt_hi -40 C 3.6 V missing")


def test_missing_run_log_fails(tmp_path):
    case(tmp_path)
    (tmp_path / "signoff" / "spec" / "tran" / "tt_lo_temp_125.0_vdd_3.6" / "run.log").unlink()
    failure(tmp_path, "tt_lo_temp_125.0_vdd_3.6/run.log: missing")


def test_run_folder_of_another_point_fails(tmp_path):
    case(tmp_path)
    (tmp_path / "signoff" / "spec" / "ac" / "tt_lo_temp_27.0_vdd_3.6").mkdir()
    failure(tmp_path, "tt_lo 27 C 3.6 V is not one of the points asked for")


# VALUES

def test_missing_value_fails(tmp_path):
    case(tmp_path)
    edit(tmp_path / "signoff" / "spec" / "values.csv", "thd,tt_hi temp=-40.0 vdd=3.6,-48,dB,schematic\n", "")
    failure(tmp_path, "row thd has no value at tt_hi -40 C 3.6 V")


def test_missing_values_file_fails(tmp_path):
    case(tmp_path)
    (tmp_path / "signoff" / "spec" / "values.csv").unlink()
    failure(tmp_path, "values.csv: missing")


@pytest.mark.parametrize("value", ["abc", "4.2.1", "1_000", "42 dB", ""])
def test_garbled_value_fails(tmp_path, value):
    case(tmp_path)
    edit(tmp_path / "signoff" / "spec" / "values.csv", "gain,tt_hi temp=-40.0 vdd=3.6,43,",
         f"gain,tt_hi temp=-40.0 vdd=3.6,{value},")
    failure(tmp_path, f"row gain at tt_hi -40 C 3.6 V: {value.strip()!r} is not a number")


@pytest.mark.parametrize("value", ["nan", "-inf", "inf", "1e999"])
def test_non_finite_value_fails(tmp_path, value):
    case(tmp_path)
    edit(tmp_path / "signoff" / "spec" / "values.csv", "current,tt_lo temp=125.0 vdd=3.6,180,",
         f"current,tt_lo temp=125.0 vdd=3.6,{value},")
    failure(tmp_path, f"row current at tt_lo 125 C 3.6 V: {value} is not finite")


def test_garbled_line_fails(tmp_path):
    case(tmp_path)
    edit(tmp_path / "signoff" / "spec" / "values.csv", "gain,tt_lo temp=125.0 vdd=3.6,40.5,dB,schematic",
         "gain,tt_lo temp=125.0 vdd=3.6,40")
    failure(tmp_path, "values.csv:7: not 5 fields")


def test_garbled_point_fails(tmp_path):
    case(tmp_path)
    edit(tmp_path / "signoff" / "spec" / "values.csv", "gain,tt_lo temp=125.0 vdd=3.6,", "gain,tt_lo 125 3.6,")
    failure(tmp_path, "'tt_lo 125 3.6' is not a corner, temperature and supply")


def test_value_given_twice_fails(tmp_path):
    case(tmp_path)
    with open(tmp_path / "signoff" / "spec" / "values.csv", "a") as handle:
        handle.write("thd,tt_lo temp=-40.0 vdd=3.6,-51,dB,schematic\n")
    failure(tmp_path, "row thd at tt_lo -40 C 3.6 V given twice")


def test_other_unit_fails(tmp_path):
    case(tmp_path)
    edit(tmp_path / "signoff" / "spec" / "values.csv", "180,uA", "0.18,mA")
    failure(tmp_path, "unit 'mA' of row current, the limits give 'uA'")


def test_extracted_netlist_fails(tmp_path):
    case(tmp_path)
    edit(tmp_path / "signoff" / "spec" / "values.csv", "42,dB,schematic", "42,dB,extracted")
    failure(tmp_path, "netlist 'extracted', expected the schematic")
