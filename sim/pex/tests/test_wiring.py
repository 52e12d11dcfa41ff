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
# Cases just past and just inside 2 %, with either output the larger; the
# filter's cases of the same names hold the same figures on its output nodes.
LIMIT_CASES = [
    ("past_outp", True, "1.0201, 2.01 % apart"),
    ("past_outn", True, "0.9803, 2.01 % apart"),
    ("within_outp", False, "1.0199, 1.99 % apart"),
    ("within_outn", False, "0.9805, 1.99 % apart"),
]


@pytest.mark.parametrize("case, missed, ratio", LIMIT_CASES)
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


# FILTER OUTPUT NODES
FILTER = CASES / "filter"


def filter_run(gm, *args):
    return run("--filter", gm, *args)


def test_filter_nodes_against_hand_sum():
    # To ground (VSS and the tied substrate) the pins of gm.spice carry
    # OUTP 11 + 0.5 = 11.5, OUTN 12, INP 30 and INN 25 + 1 = 26 fF.
    # Filter OUTP = G1 OUTP + G2 OUTP + G2 INN = 11.5 + 11.5 + 26 = 49.0 fF.
    # Filter OUTN = G1 OUTN + G2 OUTN + G2 INP = 12 + 12 + 30 = 54.0 fF.
    # 54.0 / 49.0 = 1.1020, so 10.20 % apart, and 49.0 / 54.0 = 0.9074.
    # To VSS alone 11 + 11 + 25 = 47 against 12 + 12 + 30 = 54 fF, 0.8704.
    # In all, the pins carry OUTP 51.5, OUTN 51.0, INP 43.5 and INN 39.5 fF.
    # G2's INN to OUTP (2 fF) and INP to OUTN (2.5 fF) join two pins on one
    # node, so each leaves both pins' sums:
    # filter OUTP 51.5 + 51.5 + 39.5 - 2 * 2 = 138.5 fF,
    # filter OUTN 51.0 + 51.0 + 43.5 - 2 * 2.5 = 140.5 fF.
    netlist = Netlist(FILTER / "gm.spice")
    ground = netlist.ground("VSS")
    pins = {}
    for pin in ("OUTP", "OUTN", "INP", "INN"):
        pins[pin] = sum(c for net, c in netlist.parts(pin).items() if net in ground) / FEMTO
    assert pins == pytest.approx({"OUTP": 11.5, "OUTN": 12.0, "INP": 30.0, "INN": 26.0})

    copies = [wiring.Copy("G1", netlist, "VSS"), wiring.Copy("G2", netlist, "VSS")]
    text, missed = wiring.filter_report(copies, "VSS")
    assert missed
    assert "OUTP: 138.500 in all, 49.000 to ground" in text
    assert "OUTN: 140.500 in all, 54.000 to ground" in text
    for row in ("G1 OUTP to ground       11.500", "G2 INN to ground        26.000", "G2 INP to ground        30.000"):
        assert row in text
    assert "OUTP/OUTN to ground: 0.9074, 10.20 % apart, limit 2 %: MISS" in text
    assert "OUTP/OUTN to VSS alone: 0.8704, not judged" in text


def test_filter_nodes_with_cmfb():
    # cmfb.spice adds OUTP 9 and OUTN 4 fF to VSS, so both nodes carry 58.0 fF,
    # and in all OUTP 9 + 8 + 11 = 28 and OUTN 4 + 8 + 2 = 14 fF more.
    result = filter_run(FILTER / "gm.spice", "--cmfb", FILTER / "cmfb.spice")
    assert result.returncode == 0, result.stderr
    assert "OUTP: 166.500 in all, 58.000 to ground" in result.stdout
    assert "OUTN: 154.500 in all, 58.000 to ground" in result.stdout
    assert "CM/b" in result.stdout
    assert "OUTP/OUTN to ground: 1.0000, 0.00 % apart, limit 2 %: holds" in result.stdout


@pytest.mark.parametrize("case, missed, ratio", LIMIT_CASES)
def test_filter_limit_in_both_orders(case, missed, ratio):
    result = filter_run(FILTER / f"{case}.spice")
    assert result.returncode == (3 if missed else 0), result.stderr
    assert f"OUTP/OUTN to ground: {ratio}, limit 2 %: {'MISS' if missed else 'holds'}" in result.stdout

    # The cell's own pins are equal, so only the filter's nodes show the miss.
    pins = run(FILTER / f"{case}.spice")
    assert pins.returncode == 0, pins.stderr
    assert "OUTP/OUTN to ground: 1.0000, 0.00 % apart" in pins.stdout


def test_filter_connections_follow_schematic():
    cells = ROOT / "cells"
    ports = {}
    for cell in ("nq_gm", "nq_cmfb"):
        line = next(line for line in (cells / f"{cell}.spice").read_text().splitlines() if line.startswith(".subckt"))
        ports[cell] = line.split()[2:]
    placed = {}
    for line in (cells / "nq_lpf.spice").read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X") and fields[-1] in ports:
            placed[fields[0][1:]] = (fields[-1], dict(zip(ports[fields[-1]], fields[1:-1])))
    assert set(placed) == set(wiring.FILTER_COPIES)
    for instance, (cell, renamed) in wiring.FILTER_COPIES.items():
        assert placed[instance][0] == cell
        assert placed[instance][1] == {port: renamed.get(port, port) for port in ports[cell]}


@pytest.mark.parametrize(
    "old, new, message",
    [
        (".subckt nq_gm VDD VSS INP INN OUTP", ".subckt nq_gm VDD VSS INP OUTP", "no port INN"),
        (".subckt nq_gm VDD VSS INP INN OUTP OUTN", ".subckt nq_gm VDD VSS INP INN OUTP", "no port OUTN"),
        (".subckt nq_gm VDD VSS", ".subckt nq_gm VDD", "no port VSS"),
        (".subckt nq_gm", ".subckt nq_cmfb", "subcircuit nq_cmfb where nq_gm is placed"),
        (".subckt nq_gm VDD VSS INP INN OUTP OUTN VC IBIAS CMT TRACK\n", "", "subcircuit None where nq_gm is placed"),
        (".ends nq_gm", ".ends nq_gm\n.subckt nq_quad VDD VSS", "second subcircuit nq_quad after nq_gm"),
        ("Cw5 OUTN OUTP 10f", "Cw5 OUTN OUTP", "gm.spice line 12: not a line of a Magic netlist"),
        ("Cw6 OUTP VSS 11f", "Cw6 OUTP VSS 11q", "is not a number"),
    ],
)
def test_filter_bad_gm_fails(tmp_path, old, new, message):
    text = (FILTER / "gm.spice").read_text()
    assert old in text
    path = tmp_path / "gm.spice"
    path.write_text(text.replace(old, new))
    result = filter_run(path, "--cmfb", FILTER / "cmfb.spice")
    assert result.returncode == 1
    assert message in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize(
    "old, new, message",
    [
        (".subckt nq_cmfb VDD VSS OUTP OUTN", ".subckt nq_cmfb VDD VSS OUTP", "no port OUTN"),
        (".subckt nq_cmfb", ".subckt nq_gm", "subcircuit nq_gm where nq_cmfb is placed"),
        ("Cw4 OUTP b 11f", "Cw4 OUTP b", "not a line of a Magic netlist"),
    ],
)
def test_filter_bad_cmfb_fails(tmp_path, old, new, message):
    text = (FILTER / "cmfb.spice").read_text()
    assert old in text
    path = tmp_path / "cmfb.spice"
    path.write_text(text.replace(old, new))
    result = filter_run(FILTER / "gm.spice", "--cmfb", path)
    assert result.returncode == 1
    assert message in result.stderr
    assert result.stdout == ""


def test_filter_swapped_netlists_fail():
    result = filter_run(FILTER / "cmfb.spice", "--cmfb", FILTER / "gm.spice")
    assert result.returncode == 1
    assert "subcircuit nq_cmfb where nq_gm is placed" in result.stderr


def test_filter_without_ground_fails(tmp_path):
    path = tmp_path / "gm.spice"
    text = (FILTER / "past_outp.spice").read_text()
    path.write_text(text.replace("Cw0 OUTP VSS 5f\n", "").replace("Cw2 INN VSS", "Cw2 INN VDD"))
    result = filter_run(path)
    assert result.returncode == 1
    assert "no capacitance to ground" in result.stderr


@pytest.mark.parametrize(
    "args, message",
    [
        (["--filter", FILTER / "gm.spice", "OUTP", "OUTN"], "--filter takes no nets"),
        ([FILTER / "gm.spice", "--cmfb", FILTER / "cmfb.spice"], "--cmfb needs --filter"),
        (["--filter", FILTER / "gm.spice", "--cmfb", FILTER / "none.spice"], "cannot read"),
        (["--filter", FILTER / "none.spice"], "cannot read"),
    ],
)
def test_filter_bad_arguments_fail(args, message):
    result = run(*args)
    assert result.returncode == 1
    assert message in result.stderr
