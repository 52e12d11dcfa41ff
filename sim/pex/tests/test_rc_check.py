import subprocess
import sys
from pathlib import Path

import pytest

import rc_check
from rc_check import CheckError, compare, figures

ROOT = Path(__file__).resolve().parents[3]
CASES = ROOT / "tests" / "cases" / "pex" / "rc"
SCRIPT = ROOT / "sim" / "pex" / "rc_check.py"


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


def edited(tmp_path, name, old, new, source="c_only.txt"):
    text = (CASES / source).read_text()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new, 1))
    return path


def with_figure(tmp_path, name, value):
    """The C-only output with one figure replaced."""
    _, _, c_only = figures(CASES / "c_only.txt")
    text = (CASES / "c_only.txt").read_text()
    old = f"{name}={text.split(f'{name}=')[1].split(',')[0]}"
    return edited(tmp_path, f"{name}.txt", old, f"{name}={value!r}")


# READING
def test_figures_of_both_runs():
    corner, point, c_only = figures(CASES / "c_only.txt")
    assert (corner, point) == ("ss", "temp=125.0 vdd=3.0")
    assert c_only["fc_max_mhz"] == 12.36
    assert c_only["idd_ua"] == 337.38
    assert c_only["window_cm_err_mv"] == 4.7967
    _, _, with_r = figures(CASES / "with_r.txt")
    assert with_r["fc_max_mhz"] == 12.238
    assert with_r["excess_phase_deg"] == 2.207


def test_recorded_runs_agree():
    result = run(CASES / "c_only.txt", CASES / "with_r.txt")
    assert result.returncode == 0, result.stderr
    assert "fc_max_mhz" in result.stdout and "OUTSIDE" not in result.stdout


# JUST PAST EACH TOLERANCE, IN BOTH SENSES
@pytest.mark.parametrize("name", list(rc_check.RELATIVE))
@pytest.mark.parametrize("sense", [1, -1])
def test_relative_tolerance(tmp_path, name, sense):
    _, _, c_only = figures(CASES / "c_only.txt")
    base = c_only[name]
    for factor, inside in ((0.0199, True), (0.0201, False)):
        path = with_figure(tmp_path, name, base * (1 + sense * factor))
        result = run(CASES / "c_only.txt", path)
        assert result.returncode == (0 if inside else 3), (name, sense, factor, result.stdout)
        # The same pair the other way round: the rc run is the base now.
        swapped = run(path, CASES / "c_only.txt")
        expected = 0 if factor / (1 + sense * factor) <= 0.02 else 3
        assert swapped.returncode == expected, (name, sense, factor, swapped.stdout)


@pytest.mark.parametrize("name", list(rc_check.ABSOLUTE))
@pytest.mark.parametrize("sense", [1, -1])
def test_absolute_tolerance(tmp_path, name, sense):
    _, _, c_only = figures(CASES / "c_only.txt")
    allowed = rc_check.ABSOLUTE[name]
    for step, inside in ((0.99 * allowed, True), (1.01 * allowed, False)):
        path = with_figure(tmp_path, name, c_only[name] + sense * step)
        for pair in ((CASES / "c_only.txt", path), (path, CASES / "c_only.txt")):
            result = run(*pair)
            assert result.returncode == (0 if inside else 3), (name, sense, step, result.stdout)


def test_only_the_figure_outside_is_marked():
    _, _, c_only = figures(CASES / "c_only.txt")
    with_r = dict(c_only, dc_gain_db=c_only["dc_gain_db"] - 0.6)
    rows = {row[0]: row for row in compare(c_only, with_r)}
    assert not rows["dc_gain_db"][5]
    assert all(row[5] for name, row in rows.items() if name != "dc_gain_db")


# BAD INPUT
def test_missing_file(tmp_path):
    result = run(CASES / "c_only.txt", tmp_path / "none.txt")
    assert result.returncode == 1 and "cannot read" in result.stderr


def test_missing_figure(tmp_path):
    path = edited(tmp_path, "no_idd.txt", "idd_ua=337.38, ", "")
    with pytest.raises(CheckError, match="no idd_ua"):
        figures(path)
    assert run(CASES / "c_only.txt", path).returncode == 1


def test_garbled_figure(tmp_path):
    path = edited(tmp_path, "garbled.txt", "fc_max_mhz=12.36", "fc_max_mhz=12.36..12.5")
    with pytest.raises(CheckError, match="not one number"):
        figures(path)
    path = edited(tmp_path, "nan.txt", "fc_max_mhz=12.36", "fc_max_mhz=nan")
    assert run(path, CASES / "with_r.txt").returncode == 1
    path = edited(tmp_path, "noequals.txt", "tune_ratio=2.5554", "tune_ratio 2.5554")
    assert run(path, CASES / "with_r.txt").returncode == 1


def test_no_result_line_or_two(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("ngspice stopped\n")
    assert run(empty, CASES / "with_r.txt").returncode == 1
    text = (CASES / "c_only.txt").read_text()
    twice = tmp_path / "twice.txt"
    twice.write_text(text + text)
    assert run(twice, CASES / "with_r.txt").returncode == 1


def test_runs_at_different_points(tmp_path):
    path = edited(tmp_path, "hot_fast.txt", "ac ss temp=125.0", "ac ff temp=125.0")
    result = run(path, CASES / "with_r.txt")
    assert result.returncode == 1 and "different points" in result.stderr
