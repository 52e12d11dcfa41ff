import subprocess
import sys
from pathlib import Path

import pytest

import wiring
from wiring import Netlist, WiringError

ROOT = Path(__file__).resolve().parents[3]
CASES = ROOT / "tests" / "cases" / "pex"
SCRIPT = ROOT / "sim" / "pex" / "wiring.py"
FEMTO = 1e-15


def femto(parts):
    return {net: round(capacitance / FEMTO, 6) for net, capacitance in parts.items()}


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


def edited(tmp_path, old, new):
    text = (CASES / "c_only.spice").read_text()
    assert old in text
    path = tmp_path / "edited.spice"
    path.write_text(text.replace(old, new))
    return path


# PARTS AND TOTALS
def test_parts_of_outputs():
    netlist = Netlist(CASES / "c_only.spice")
    assert femto(netlist.parts("OUTP")) == {"VSS": 5.0, "OUTN": 1.5, "untied_substrate": 1.0, "INP": 0.8}
    assert femto(netlist.parts("OUTN")) == {"VSS": 5.05, "OUTP": 1.5, "untied_substrate": 0.95, "INN": 0.8}
    assert netlist.total() / FEMTO == pytest.approx(37.6)
    assert netlist.ground("VSS") == {"VSS", "0", "untied_substrate"}


def test_split_nodes_join_into_nets():
    split = Netlist(CASES / "rc.spice")
    whole = Netlist(CASES / "c_only.spice")
    for net in ("OUTP", "OUTN", "INP", "INN", "VSS"):
        assert femto(split.parts(net)) == femto(whole.parts(net))


def test_report_of_outputs():
    text, missed = wiring.report(Netlist(CASES / "c_only.spice"), ["OUTP", "OUTN"], "VSS")
    assert not missed
    assert "all wiring: 37.600" in text
    assert "OUTP: 8.300 in all, 6.000 to ground" in text
    assert "OUTN: 8.300 in all, 6.000 to ground" in text
    assert "OUTP/OUTN to ground: 1.0000, 0.00 % apart, limit 2 %: holds" in text
    assert "OUTP/OUTN to VSS alone: 0.9901, not judged" in text


def test_substrate_counts_as_ground():
    text, missed = wiring.report(Netlist(CASES / "substrate_apart.spice"), ["OUTP", "OUTN"], "VSS")
    assert missed
    assert "OUTP: 8.800 in all, 6.500 to ground" in text


# LIMIT
@pytest.mark.parametrize(
    "case, missed, ratio",
    [
        ("past_outp", True, "1.0201, 2.01 % apart"),
        ("past_outn", True, "0.9803, 2.01 % apart"),
        ("within_outp", False, "1.0199, 1.99 % apart"),
        ("within_outn", False, "0.9805, 1.99 % apart"),
    ],
)
def test_limit_in_both_orders(case, missed, ratio):
    result = run(CASES / f"{case}.spice")
    assert result.returncode == (3 if missed else 0), result.stderr
    assert f"OUTP/OUTN to ground: {ratio}, limit 2 %: {'MISS' if missed else 'holds'}" in result.stdout


def test_spread_in_both_orders():
    assert wiring.spread(10.201, 10.0) == pytest.approx(2.01)
    assert wiring.spread(10.0, 10.201) == pytest.approx(2.01)
    with pytest.raises(WiringError, match="no capacitance to ground"):
        wiring.spread(0.0, 1.0)
    with pytest.raises(WiringError, match="no capacitance to ground"):
        wiring.spread(1.0, 0.0)


def test_one_net_has_no_ratio():
    result = run(CASES / "c_only.spice", "INP")
    assert result.returncode == 0, result.stderr
    assert "INP: 3.300 in all, 0.000 to ground" in result.stdout
    assert "to ground:" not in result.stdout


# BAD INPUT
def test_garbled_line_fails():
    result = run(CASES / "garbled.spice")
    assert result.returncode == 1
    assert "garbled.spice line 8: not a line of a Magic netlist: Cw3 OUTN OUTP" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("Cw3 OUTN OUTP 1.5e-15", "Cw3 OUTN OUTP 1.5e-15 2e-15", "not a line of a Magic netlist"),
        ("Cw3 OUTN OUTP 1.5e-15", "C3 OUTN OUTP 1.5e-15", "not a line of a Magic netlist"),
        ("Cw3 OUTN OUTP 1.5e-15", "L3 OUTN OUTP 1n", "not a line of a Magic netlist"),
        ("Cw3 OUTN OUTP 1.5e-15", "R3 OUTN OUTP 10", "not a line of a Magic netlist"),
        ("Cw3 OUTN OUTP 1.5e-15", "Cw3 OUTN OUTP 1.5x", "is not a number"),
        ("Cw3 OUTN OUTP 1.5e-15", "Cw3 OUTN OUTP nan", "is not a number"),
        ("Cw3 OUTN OUTP 1.5e-15", "Cw3 OUTN OUTP inf", "is not a number"),
        ("Cw3 OUTN OUTP 1.5e-15", "Cw3 OUTN OUTP 1.5e999", "is not finite"),
        ("Cw3 OUTN OUTP 1.5e-15", "Cw3 OUTN OUTP -1.5e-15", "negative value"),
        ("Rsubstrate untied_substrate 0 1m", "Rsubstrate untied_substrate 0 -1m", "negative value"),
        ("Rsubstrate untied_substrate 0 1m", "Rw9 OUTP OUTN 1m", "wire resistors join nets OUTN, OUTP"),
        ("X1 OUTN INN VSS VSS sky130_fd_pr__nfet_g5v0d10v5", "X1 w=4", "device without terminals"),
    ],
)
def test_bad_line_fails(tmp_path, old, new, message):
    with pytest.raises(WiringError, match=message):
        Netlist(edited(tmp_path, old, new))


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "none.spice")
    assert result.returncode == 1
    assert "cannot read" in result.stderr


@pytest.mark.parametrize("args, message", [(["OUTX"], "no net OUTX"), (["--supply", "GND"], "no net GND")])
def test_unknown_net_fails(args, message):
    result = run(CASES / "c_only.spice", *args)
    assert result.returncode == 1
    assert message in result.stderr
