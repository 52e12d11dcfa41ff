import math

import pytest

import cm_share
from kit import RunFailed

CELLS = {
    "top": (".subckt top A B", ["XA A B sub", "XC A B sky130_fd_pr__cap_mim_m3_1 W=2 L=2"]),
    "sub": (".subckt sub A B", ["XM1 A B A A sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1",
                                "XM2 B A B B sky130_fd_pr__pfet_g5v0d10v5 L=1 W=1"]),
}


def test_shift_copies_the_path_and_moves_one_gate():
    moved, top = cm_share.shifted(CELLS, "top", ["xa", "xm1"], 1.0)

    assert top == "top_s"
    assert moved["top_s"] == (".subckt top_s A B", ["XA A B sub_s", "XC A B sky130_fd_pr__cap_mim_m3_1 W=2 L=2"])
    assert moved["sub_s"][1] == ["XM1 A B__shift A A sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1",
                                 "vshift_xm1 B__shift B 1.0m",
                                 "XM2 B A B B sky130_fd_pr__pfet_g5v0d10v5 L=1 W=1"]
    assert moved["sub"] == CELLS["sub"] and moved["top"] == CELLS["top"]


def test_shift_of_a_missing_instance_fails():
    with pytest.raises(RunFailed, match="no instance xm3"):
        cm_share.shifted(CELLS, "top", ["xa", "xm3"], 1.0)


def test_shift_of_a_capacitor_fails():
    with pytest.raises(RunFailed, match="not a transistor"):
        cm_share.shifted(CELLS, "top", ["xc"], 1.0)


def test_figures_of_a_log():
    assert cm_share.figures("x\ncm_error_mv = 5.5\nfc_low_hz = 8.7e6\n", "log") == (5.5, 8.7e6)


@pytest.mark.parametrize("log", ["cm_error_mv = 5.5\n", "fc_low_hz = 8.7e6\n", "",
                                 "cm_error_mv = 5.5\nfc_low_hz = nan-ish\n",
                                 "cm_error_mv = nan\nfc_low_hz = 8.7e6\n", "cm_error_mv = 5.5\nfc_low_hz = -1\n"])
def test_missing_or_garbled_figures_fail(log):
    with pytest.raises(RunFailed):
        cm_share.figures(log, "log")


def test_sigma_of_one_device():
    device = {"path": "x", "model": "sky130_fd_pr__nfet_g5v0d10v5", "parameters": {"W": "8", "L": "6"}}
    assert cm_share.sigma(device) == pytest.approx(12.5 / math.sqrt(96))
    device["model"] = "sky130_fd_pr__pfet_g5v0d10v5"
    assert cm_share.sigma(device) == pytest.approx(18.5 / math.sqrt(96))
    device["model"] = "sky130_fd_pr__res_xhigh_po"
    with pytest.raises(RunFailed):
        cm_share.sigma(device)


def test_shares_rank_the_largest_first_in_both_orders():
    small = ("xlpf.xcm.xpa", 1.0, 1.0)
    large = ("xlpf.xcm.xmcmt", -2.0, 3.0)
    for rows in ([small, large], [large, small]):
        table = cm_share.shares(rows)
        assert [row[0] for row in table] == ["xcm.xmcmt", "xcm.xpa"]
        assert table[0][2] == pytest.approx(6.0)


def test_shares_join_units_of_one_group():
    rows = [("xlpf.xg1.xmt_1", 0.3, 3.0), ("xlpf.xg1.xmt_2", 0.3, 4.0), ("xlpf.xg2.xmt_1", 0.3, 3.0)]
    table = cm_share.shares(rows)
    assert table[0][:3] == ("xg1.xmt", 2, pytest.approx(1.5))
    assert table[1][:3] == ("xg2.xmt", 1, pytest.approx(0.9))


def test_agreement_just_past_the_tolerance():
    assert cm_share.agrees(1.249, 1.0)
    assert not cm_share.agrees(1.251, 1.0)
    assert cm_share.agrees(0.751, 1.0)
    assert not cm_share.agrees(0.749, 1.0)
    assert not cm_share.agrees(1.0, 0.0)
    assert not cm_share.agrees(-1.0, 1.0)
    assert not cm_share.agrees(float("nan"), 1.0)


def test_report_counts_cutoffs_above_ten_megahertz_and_fits_a_line():
    samples = [(1.0, 8.8e6), (3.0, 8.9e6), (20.0, 10.2e6)]
    text = cm_share.report((5.0, 8.75e6), [("xcm.xpa", 1, 2.0, 1.9)], 2.0, samples)
    assert "error +5.00 mV, cutoff 8.75 MHz" in text
    assert "| xcm.xpa | 1 | +1.900 | 2.00 |" in text
    assert "1 of 3 above 10 MHz" in text
    assert "highest 10.20 MHz" in text
    assert "largest +20.00 mV" in text
