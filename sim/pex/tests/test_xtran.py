import pytest

from xtran import XtranError, figures, swap_subckt

CELLS = """* The cells of bench tran
.subckt nq_quad VDD VSS INP INN OUTP OUTN
XM1 OUTN INP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=6 w=8 nf=2
.ends nq_quad
.subckt nq_gm VDD VSS INP INN OUTP OUTN VC IBIAS CMT TRACK
XQ VDD VSS INP INN OUTP OUTN nq_quad
.ends nq_gm
.subckt nq_lpf VDD VSS INP INN OUTP OUTN VC IBIAS
XG1 VDD VSS INP INN OUTP OUTN VC IBIAS CMT TRACK nq_gm
.ends nq_lpf
"""
EXTRACTED = """* nq_gm, extracted by Magic
.subckt nq_gm VDD VSS INP INN OUTP OUTN VC IBIAS CMT TRACK
X0 OUTN INP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.24 pd=4.62 as=1.24 ps=4.62 w=4 l=6
Cw0 OUTP VSS 1.1e-14
.ends nq_gm
"""


def test_swap_takes_the_extracted_body_and_keeps_the_rest():
    text = swap_subckt(CELLS, EXTRACTED)
    assert "Cw0 OUTP VSS 1.1e-14" in text
    assert "XQ VDD VSS" not in text
    assert text.count(".subckt nq_gm") == 1
    assert ".subckt nq_quad" in text and "XG1 VDD VSS INP INN" in text
    assert text.index(".subckt nq_gm") < text.index(".subckt nq_lpf")


def test_swap_refuses_missing_or_doubled_definitions():
    with pytest.raises(XtranError, match="no .subckt nq_gm in the bench"):
        swap_subckt(CELLS.replace("nq_gm VDD", "nq_gx VDD"), EXTRACTED)
    with pytest.raises(XtranError, match="in the extracted netlist"):
        swap_subckt(CELLS, "* empty\n")
    with pytest.raises(XtranError, match="no .ends"):
        swap_subckt(CELLS, EXTRACTED.replace(".ends nq_gm", ""))
    with pytest.raises(XtranError, match="two definitions"):
        swap_subckt(CELLS + ".subckt nq_gm A B\n.ends\n", EXTRACTED)


def test_figures_read_and_missing():
    text = "thd_db = -53.3272\nhd2_db = -104.8\ncm_settle_ns = 258.25\nfc_xcheck_pct = 0.31\nstartup_us = 2.1\n"
    assert figures(text, "t")["cm_settle_ns"] == 258.25
    with pytest.raises(XtranError, match="no startup_us"):
        figures(text.replace("startup_us = 2.1\n", ""), "t")
    with pytest.raises(XtranError, match="t:"):
        figures(text.replace("2.1", "two"), "t")
