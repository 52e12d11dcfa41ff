import pytest

from xtran import XtranError, figures, row, swap_subckt, swap_subckts

CELLS = """* The cells of bench tran
.subckt nq_quad VDD VSS INP INN OUTP OUTN
XM1 OUTN INP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=6 w=8 nf=2
.ends nq_quad
.subckt nq_gm VDD VSS INP INN OUTP OUTN VC IBIAS CMT TRACK
XQ VDD VSS INP INN OUTP OUTN nq_quad
.ends nq_gm
.subckt nq_cmfb VDD VSS OUTP OUTN VC IBIAS CMT TRACK
XMS1 A OUTP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=12 w=1.26 nf=1
.ends nq_cmfb
.subckt nq_lpf VDD VSS INP INN OUTP OUTN VC IBIAS
XG1 VDD VSS INP INN OUTP OUTN VC IBIAS CMT TRACK nq_gm
XCM VDD VSS OUTP OUTN VC IBIAS CMT TRACK nq_cmfb
.ends nq_lpf
"""
EXTRACTED = """* nq_gm, extracted by Magic
.subckt nq_gm VDD VSS INP INN OUTP OUTN VC IBIAS CMT TRACK
X0 OUTN INP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.24 pd=4.62 as=1.24 ps=4.62 w=4 l=6
Cw0 OUTP VSS 1.1e-14
.ends nq_gm
"""
EXTRACTED_CMFB = """* nq_cmfb, extracted by Magic
.subckt nq_cmfb VDD VSS OUTP OUTN VC IBIAS CMT TRACK
X1 a OUTP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.3906 pd=1.88 as=0.3906 ps=1.88 w=1.26 l=12
Cw53 a b 1.76821e-14
.ends nq_cmfb
"""
TRAN = "thd_db = -53.3272\nhd2_db = -104.8\ncm_settle_ns = 258.25\nfc_xcheck_pct = 0.31\nstartup_us = 2.1\n"
FALLBACK = ("fallback_fc_step_mhz = 17.6651\nfallback_fc_ac_mhz = 17.7175\nfallback_fc_xcheck_pct = 0.295932\n"
            "fallback_thd_db = -72.3635\nfallback_hd2_db = -194.6\nfallback_cm_settle_ns = 103.25\nfallback_startup_us = 1.0536\n")


def test_swap_takes_the_extracted_body_and_keeps_the_rest():
    text = swap_subckt(CELLS, EXTRACTED, "nq_gm")
    assert "Cw0 OUTP VSS 1.1e-14" in text
    assert "XQ VDD VSS" not in text
    assert text.count(".subckt nq_gm") == 1
    assert ".subckt nq_quad" in text and "XG1 VDD VSS INP INN" in text
    assert text.index(".subckt nq_gm") < text.index(".subckt nq_lpf")


def test_swap_of_both_cells_takes_each_body_and_keeps_the_rest():
    text = swap_subckts(CELLS, {"nq_gm": EXTRACTED, "nq_cmfb": EXTRACTED_CMFB})
    assert "Cw0 OUTP VSS 1.1e-14" in text and "Cw53 a b 1.76821e-14" in text
    assert "XQ VDD VSS" not in text and "XMS1 A OUTP" not in text
    assert text.count(".subckt nq_gm") == 1 and text.count(".subckt nq_cmfb") == 1
    assert ".subckt nq_quad" in text and "XCM VDD VSS OUTP OUTN" in text
    assert text.index(".subckt nq_gm") < text.index(".subckt nq_cmfb") < text.index(".subckt nq_lpf")


def test_swap_of_both_cells_fails_on_a_missing_subcircuit():
    with pytest.raises(XtranError, match="no .subckt nq_cmfb in the extracted netlist"):
        swap_subckts(CELLS, {"nq_gm": EXTRACTED, "nq_cmfb": EXTRACTED})
    with pytest.raises(XtranError, match="no .subckt nq_gm in the extracted netlist"):
        swap_subckts(CELLS, {"nq_gm": EXTRACTED_CMFB, "nq_cmfb": EXTRACTED_CMFB})
    with pytest.raises(XtranError, match="no .subckt nq_cmfb in the bench"):
        swap_subckts(CELLS.replace("nq_cmfb VDD", "nq_cmfx VDD"), {"nq_gm": EXTRACTED, "nq_cmfb": EXTRACTED_CMFB})


def test_swap_refuses_missing_or_doubled_definitions():
    with pytest.raises(XtranError, match="no .subckt nq_gm in the bench"):
        swap_subckt(CELLS.replace("nq_gm VDD", "nq_gx VDD"), EXTRACTED, "nq_gm")
    with pytest.raises(XtranError, match="in the extracted netlist"):
        swap_subckt(CELLS, "* empty\n", "nq_gm")
    with pytest.raises(XtranError, match="no .ends"):
        swap_subckt(CELLS, EXTRACTED.replace(".ends nq_gm", ""), "nq_gm")
    with pytest.raises(XtranError, match="two definitions"):
        swap_subckt(CELLS + ".subckt nq_gm A B\n.ends\n", EXTRACTED, "nq_gm")


def test_figures_read_and_missing():
    numbers, cutoff = figures(TRAN, "t")
    assert numbers["cm_settle_ns"] == 258.25 and cutoff is None
    assert row("ss", "schematic", (numbers, cutoff)) == "| ss | schematic | -53.33 | -104.8 | 258.2 | 0.31 | 2.1 |"
    with pytest.raises(XtranError, match="no startup_us"):
        figures(TRAN.replace("startup_us = 2.1\n", ""), "t")
    with pytest.raises(XtranError, match="t: startup_us = two"):
        figures(TRAN.replace("2.1", "two"), "t")
    with pytest.raises(XtranError, match="t: thd_db = nan"):
        figures(TRAN.replace("-53.3272", "nan"), "t")


def test_fallback_run_is_reported_with_its_cutoff():
    run = figures("vc_fallback_v = 1.2\n" + FALLBACK, "t")
    assert run == (None, 17.7175)
    assert row("sf_lo_27_3.0", "schematic", run) == "| sf_lo_27_3.0 | schematic | no setting, fallback cutoff 17.72 MHz |  |  |  |  |"
    run = figures(FALLBACK.replace("fallback_fc_ac_mhz = 17.7175\n", ""), "t")
    assert row("p", "extracted", run) == "| p | extracted | no setting |  |  |  |  |"


def test_run_with_neither_figures_nor_fallback_fails():
    with pytest.raises(XtranError, match="no thd_db, hd2_db, cm_settle_ns, fc_xcheck_pct, startup_us"):
        figures("vc_fallback_v = 1.2\nfc_ac_mhz = 17.7\n", "t")
    with pytest.raises(XtranError, match="no thd_db"):
        figures("", "t")
    with pytest.raises(XtranError, match="no fallback_startup_us"):
        figures(FALLBACK.replace("fallback_startup_us = 1.0536\n", ""), "t")
    with pytest.raises(XtranError, match="figures and fallback figures together"):
        figures(TRAN + FALLBACK, "t")
    with pytest.raises(XtranError, match="fallback_fc_ac_mhz = none"):
        figures(FALLBACK.replace("17.7175", "none"), "t")
