import math
import os
import subprocess
import sys

import pytest

import harness
from harness import ROOT, BenchError

DECK = ROOT / "benches" / "noise.sp"
POST = ROOT / "benches" / "noise_post.py"
CASES = ROOT / "tests" / "cases" / "noise"

# STUB VALUES
BOLTZMANN = 1.380649e-23
KELVIN = 300.15  # ngspice's default 27 C
RESISTOR = 100e3
FLICKER = 5e-10 * 10e-6**2 * RESISTOR**2  # kf I^2 R^2, V^2
SETTING = 1.2188  # V, as test_ac's setting() for the same stage
POLE = math.sqrt(10e6**2 - 2 * 100e3**2)  # Hz, the bisection's -3 dB point is taken against 100 kHz
LOW, HIGH = 10e3, 10e6

THERMAL = 4 * BOLTZMANN * KELVIN * RESISTOR  # 1.6576e-15 V^2/Hz, 40.71 nV/rtHz
FIGURES = ("vc_10mhz_v", "vn_uvrms", "vn_out_uvrms", "en_10khz_nv", "en_100khz_nv", "en_1mhz_nv", "en_10mhz_nv",
           "en_white_nv", "flicker_alpha", "vn_tran_out_uvrms", "vn_tran_in_uvrms", "vn_tran_dof",
           "vn_tran_spread_pct", "vn_tran_gap_signed_pct", "vn_tran_gap_pct")


def run_noise(stub, folder):
    text = harness.ngspice(stub, folder, DECK)
    source = folder / "ngspice.log"
    harness.check_log(text, source, harness.may_fail(name="noise"))
    completed = subprocess.run([sys.executable, str(POST)], env=dict(os.environ, SIGNOFF_DIR=str(folder)),
                               capture_output=True, text=True)
    if completed.returncode != 0:
        raise BenchError(f"{POST.name}: {completed.stderr.strip()}")
    return harness.read_figures(text + completed.stdout, source)


def figure(printed, name):
    return harness.single(printed, name, "run")


# Input density 4kTR + flicker/f, output density that over 1 + (f/pole)^2.
def hand_input(flicker=0.0):
    return math.sqrt(THERMAL * (HIGH - LOW) + flicker * math.log(HIGH / LOW))


def hand_output(flicker=0.0):
    white = THERMAL * POLE * (math.atan(HIGH / POLE) - math.atan(LOW / POLE))
    pink = flicker * (math.log(HIGH / LOW) - 0.5 * math.log((1 + (HIGH / POLE) ** 2) / (1 + (LOW / POLE) ** 2)))
    return math.sqrt(white + pink)


@pytest.fixture(scope="module")
def resistor(tmp_path_factory):
    return run_noise(CASES / "resistor.sp", tmp_path_factory.mktemp("resistor"))


@pytest.fixture(scope="module")
def flicker(tmp_path_factory):
    return run_noise(CASES / "flicker.sp", tmp_path_factory.mktemp("flicker"))


# 40.71 nV/rtHz over 9.99 MHz is 128.68 uVrms at the input, and behind the
# 10 MHz pole 114.03 uVrms at the output. The transient is held to 10 %,
# which a factor of 2 in power (-29 %, +41 %) cannot meet.
def test_resistor_noise(resistor):
    assert figure(resistor, "vc_10mhz_v") == pytest.approx(SETTING, abs=1e-3)
    assert figure(resistor, "vn_uvrms") == pytest.approx(1e6 * hand_input(), rel=1e-3)
    assert figure(resistor, "vn_out_uvrms") == pytest.approx(1e6 * hand_output(), rel=1e-3)
    for name in ("en_10khz_nv", "en_100khz_nv", "en_1mhz_nv", "en_10mhz_nv", "en_white_nv"):
        assert figure(resistor, name) == pytest.approx(1e9 * math.sqrt(THERMAL), rel=1e-4), name
    assert figure(resistor, "flicker_alpha") == 0
    assert figure(resistor, "vn_tran_out_uvrms") == pytest.approx(1e6 * hand_output(), rel=0.1)
    assert figure(resistor, "vn_tran_in_uvrms") == pytest.approx(1e6 * hand_input(), rel=0.1)
    assert figure(resistor, "vn_tran_gap_pct") < 10


# The flicker term is 5e-10 V^2 / f, which meets 4kTR at 302 kHz: 141.47 uVrms
# at the input and 127.60 uVrms at the output. The deck must find alpha = 1
# and size trnoise's 1/f part from it.
def test_flicker_noise(flicker):
    assert hand_input(FLICKER) == pytest.approx(141.47e-6, rel=1e-4)
    assert figure(flicker, "vn_uvrms") == pytest.approx(1e6 * hand_input(FLICKER), rel=1e-3)
    assert figure(flicker, "vn_out_uvrms") == pytest.approx(1e6 * hand_output(FLICKER), rel=1e-3)
    for name, frequency in (("en_10khz_nv", 1e4), ("en_100khz_nv", 1e5), ("en_1mhz_nv", 1e6), ("en_10mhz_nv", 1e7)):
        assert figure(flicker, name) == pytest.approx(1e9 * math.sqrt(THERMAL + FLICKER / frequency), rel=1e-4), name
    assert figure(flicker, "en_white_nv") == pytest.approx(1e9 * math.sqrt(THERMAL), rel=1e-3)
    assert figure(flicker, "flicker_alpha") == pytest.approx(1, abs=1e-3)
    assert figure(flicker, "vn_tran_out_uvrms") == pytest.approx(1e6 * hand_output(FLICKER), rel=0.1)
    assert figure(flicker, "vn_tran_in_uvrms") == pytest.approx(1e6 * hand_input(FLICKER), rel=0.1)
    assert figure(flicker, "vn_tran_gap_pct") < 10


# A white source at the white floor alone would miss the flicker stub's output
# by far more than the spread, so the 1/f part is what the transient checks.
def test_white_source_alone_would_miss_the_flicker(flicker):
    white_only = hand_output() / hand_output(FLICKER) - 1

    assert white_only == pytest.approx(-0.107, abs=0.001)
    assert abs(white_only) > 5 * figure(flicker, "vn_tran_spread_pct") / 100


def test_every_figure_printed_once(resistor, flicker):
    for printed in (resistor, flicker):
        for name in FIGURES:
            figure(printed, name)
        assert not [name for name in printed if name.startswith("fallback_")]


def test_noise_row_is_printed(resistor):
    assert harness.row_figures(bench="noise") <= set(resistor)


# Outside the window the deck falls back to VC = 1.2 V and every figure,
# the post script's too, carries the prefix.
def test_fallback(tmp_path):
    stub = tmp_path / "slow.sp"
    stub.write_text((CASES / "resistor.sp").read_text().replace(".param kgm = 150u", ".param kgm = 15u"))

    printed = run_noise(stub, tmp_path / "run")

    assert figure(printed, "vc_fallback_v") == pytest.approx(1.2)
    assert "vc_10mhz_v" not in printed
    for name in FIGURES[1:]:
        assert name not in printed, name
        figure(printed, f"fallback_{name}")


def test_noiseless_stub_fails(tmp_path):
    with pytest.raises(BenchError, match="no output noise"):
        run_noise(CASES / "noiseless.sp", tmp_path)
