import math
import shutil

import pytest

import harness
from harness import OFFSET_DECK, ROOT, BenchError, run_offset

STUB = ROOT / "tests" / "cases" / "offset" / "offset_gain.sp"
KGM1 = 120e-6  # S/V above the 0.8 V knee
KGM2 = 150e-6
KNEE = 0.8
CAP = 1e-12
VOS = 3e-3
ICM = 20e-6  # into each output, against 1 mS of common-mode conductance
CSUP = 0.05e-12
TARGET = 10e6
REFERENCE = 100e3
TONE = 1e6

FIGURES = ("vc_10mhz_v", "vos_mv", "psrr_db", "cm_setting_err_mv", "filter_dc_gain", "vod_mv", "vod_nulled_mv")


# gm2 sets the pole and the bisection puts the -3 dB point, taken against the
# 100 kHz gain, at 10 MHz, so the pole is 9.999 MHz and VC = 1.2188 V.
def setting():
    pole = math.sqrt(TARGET**2 - 2 * REFERENCE**2)
    return KNEE + 2 * math.pi * CAP * pole / KGM2


# Signal and supply reach the output through the same 1/(gm2 + sC), so the
# rejection is gm1/(omega csup): 50.26 uS against 0.314 uS, 44.08 dB.
def rejection_db():
    gm1 = KGM1 * (setting() - KNEE)
    return 20 * math.log10(gm1 / (2 * math.pi * TONE * CSUP))


def variant(tmp_path, old, new):
    stub = tmp_path / "variant.sp"
    text = STUB.read_text()
    assert old in text
    stub.write_text(text.replace(old, new))
    return stub


@pytest.fixture(scope="module")
def stub_run(tmp_path_factory):
    return run_offset(STUB, tmp_path_factory.mktemp("offset"), FIGURES)


# A referral through the wrong gain would give 2.4 mV or 3.75 mV, and a
# swapped sign -3 mV.
def test_offset_is_referred_through_the_dc_gain(stub_run):
    figures, _ = stub_run

    assert figures["vc_10mhz_v"] == pytest.approx(setting(), abs=1e-3)
    assert figures["filter_dc_gain"] == pytest.approx(KGM1 / KGM2, rel=1e-3)
    assert figures["vod_mv"] == pytest.approx(1e3 * VOS * KGM1 / KGM2, rel=1e-3)
    assert figures["vos_mv"] == pytest.approx(1e3 * VOS, rel=1e-3)
    assert abs(figures["vod_nulled_mv"]) < 1e-3 * abs(figures["vod_mv"])


def test_negative_offset_keeps_its_sign(tmp_path):
    stub = variant(tmp_path, ".param vos = 3m", ".param vos = -3m")
    figures, _ = run_offset(stub, tmp_path, ("vos_mv", "vod_nulled_mv"))

    assert figures["vos_mv"] == pytest.approx(-1e3 * VOS, rel=1e-3)
    assert abs(figures["vod_nulled_mv"]) < 3e-3


def test_common_mode_error_at_the_setting(stub_run):
    figures, _ = stub_run

    assert figures["cm_setting_err_mv"] == pytest.approx(1e3 * ICM / 1e-3, rel=1e-3)


def test_supply_rejection_of_a_known_path(stub_run):
    figures, _ = stub_run

    assert figures["psrr_db"] == pytest.approx(rejection_db(), abs=0.02)


# The transient of the supply tone is the second value of psrr_db. It runs
# only with xcheck=1, as signoff sim --at xcheck=1 sets it.
def test_supply_rejection_by_transient(tmp_path):
    deck = tmp_path / "deck" / OFFSET_DECK.name
    deck.parent.mkdir()
    text = OFFSET_DECK.read_text()
    assert ".param xcheck=0" in text
    deck.write_text(text.replace(".param xcheck=0", ".param xcheck=1"))
    shutil.copy(harness.SETTING_FILE, deck.parent)
    figures, _ = run_offset(STUB, tmp_path / "run", ("psrr_db", "psrr_tran_db"), deck)

    assert figures["psrr_tran_db"] == pytest.approx(figures["psrr_db"], abs=0.05)
    assert figures["psrr_tran_db"] == pytest.approx(rejection_db(), abs=0.05)


def test_transient_is_left_out_by_default(stub_run):
    _, printed = stub_run

    assert "psrr_tran_db" not in printed


# With 10 pF per output the cutoff stays below 2 MHz over the whole window.
def test_fallback_prefixes_every_figure(tmp_path):
    stub = variant(tmp_path, "cp OUTP VSS 1p\ncn OUTN VSS 1p", "cp OUTP VSS 10p\ncn OUTN VSS 10p")
    figures, printed = run_offset(stub, tmp_path, ("vc_fallback_v", "fallback_vos_mv", "fallback_psrr_db"))

    assert figures["vc_fallback_v"] == pytest.approx(1.2)
    assert figures["fallback_vos_mv"] == pytest.approx(1e3 * VOS, rel=1e-3)
    for name in FIGURES:
        assert name not in printed


def test_floating_output_is_refused(tmp_path):
    stub = variant(tmp_path, "bp VSS OUTP", "bp VSS OUTX")
    with pytest.raises(BenchError, match="singular matrix|exited with"):
        run_offset(stub, tmp_path, FIGURES)
