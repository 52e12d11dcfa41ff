import math

import pytest

import harness
from harness import ROOT, run_tran

STUB = ROOT / "tests" / "cases" / "tran" / "first_order.sp"
SETTING = 1.2188  # V, as test_ac's setting() for the same stub
FC = 10e6
CAP = 1e-12
KCM = 150e-6  # S/V above the 0.8 V knee
CUBIC = 0.5  # 1/V^2
AMPLITUDE = 0.2  # V, differential, 400 mVpp
RAMP = 1e-6
CM_EDGE = 0.5e-9  # half the 1 ns edge of the common-mode step
LEAK = 1e-9  # S, from each output to ground

ROWS = ("vc_10mhz_v", "fc_xcheck_pct", "thd_db", "cm_settle_ns", "startup_us")
LEVELS = {"setting": SETTING, "low": 1.0, "high": 1.6}  # VC of each common-mode step
STEPS = tuple(f"cm_settle_{level}_{direction}_ns" for level in LEVELS for direction in ("up", "down"))


@pytest.fixture(scope="module")
def stub_run(tmp_path_factory):
    return run_tran(STUB, tmp_path_factory.mktemp("tran"), ROWS)


def changed_stub(tmp_path, old, new):
    text = STUB.read_text()
    assert old in text
    stub = tmp_path / "changed.sp"
    stub.write_text(text.replace(old, new))
    return stub


def slow_stub(tmp_path):
    return changed_stub(tmp_path, ".param kcm = 150u", ".param kcm = 1n")


def cm_settle(vc, slowdown=1):
    """Hand time for a 50 mV common-mode step to come within 2 mV of its
    target, with the drive divided by `slowdown`."""
    gcm = KCM * (vc - 0.8)
    beyond = (vc - 0.05) * LEAK * (slowdown - 1) / gcm
    return slowdown * CAP / gcm * math.log(0.05 / (2e-3 + beyond)) + CM_EDGE


# The cubic gives Vid (1 - 3 cubic A^2/4) at 1 MHz and cubic A^3/4 at 3 MHz
# before the pole, so HD3 = 0.005/0.985 x |H(3 MHz)|/|H(1 MHz)| = 0.004886
# (-46.22 dB). With A off by a factor of 2 it would be 12 dB away.
def test_distortion_of_a_cubic_stage(stub_run):
    figures, printed = stub_run

    ratio = math.hypot(1, 0.1) / math.hypot(1, 0.3)
    hd3 = CUBIC * AMPLITUDE**2 / 4 / (1 - 3 * CUBIC * AMPLITUDE**2 / 4) * ratio
    assert figures["vc_10mhz_v"] == pytest.approx(SETTING, abs=1e-3)
    assert figures["thd_db"] == pytest.approx(20 * math.log10(hd3), abs=0.05)
    assert printed["thd_fourier_db"][0] == pytest.approx(figures["thd_db"], abs=0.05)
    assert printed["hd2_db"][0] < -100


def test_step_cutoff_of_a_single_pole(stub_run):
    figures, printed = stub_run

    assert printed["fc_step_mhz"][0] == pytest.approx(FC / 1e6, rel=1e-3)
    assert figures["fc_xcheck_pct"] < 0.1


# The output common mode follows a 50 mV input step with tau = C/gcm, so it
# comes within 2 mV after tau ln 25: 51.2 ns at the setting, 107.3 ns at
# VC = 1.0 V and 26.8 ns at 1.6 V. The stub's common-mode path is linear, so
# the step down gives the same times as the step up.
def test_common_mode_steps(stub_run):
    figures, printed = stub_run

    for level, vc in LEVELS.items():
        up = printed[f"cm_settle_{level}_up_ns"][0]
        down = printed[f"cm_settle_{level}_down_ns"][0]
        assert up * 1e-9 == pytest.approx(cm_settle(vc), abs=1e-9), level
        assert down * 1e-9 == pytest.approx(cm_settle(vc), abs=1e-9), level
        assert down == pytest.approx(up, abs=0.5), level
    assert figures["cm_settle_ns"] == printed["cm_settle_low_up_ns"][0]
    assert [printed[name.replace("settle", "settled").removesuffix("_ns")] for name in STEPS] == [[1]] * 6


# With half the drive below the input common mode, every step down settles
# with 2 tau: 102.5 ns at the setting, 214.6 ns at VC = 1.0 V and 53.6 ns at
# 1.6 V. The leaks then pull the output Vcm G/gcm further, 32 uV past the
# target at VC = 1.0 V, which brings it into the band 1.0 ns earlier. The up
# steps keep their times, and the low step down is the longest.
def test_slower_steps_down(tmp_path):
    stub = changed_stub(tmp_path, ".func cmdrive(error) {error}", ".func cmdrive(error) {max(error, error/2)}")

    figures, printed = run_tran(stub, tmp_path / "run", ROWS)

    for level, vc in LEVELS.items():
        assert printed[f"cm_settle_{level}_up_ns"][0] * 1e-9 == pytest.approx(cm_settle(vc), abs=1e-9), level
        assert printed[f"cm_settle_{level}_down_ns"][0] * 1e-9 == pytest.approx(cm_settle(vc, 2), abs=1e-9), level
    assert figures["cm_settle_ns"] == printed["cm_settle_low_down_ns"][0]


# The stub switches on as the 1 us ramp passes 2.5 V of 3.3 V, then its
# outputs rise to the setting with tau = 15.9 ns: 0.758 us + tau ln(1.219/0.005).
def test_startup(stub_run):
    figures, printed = stub_run

    tau = CAP / (KCM * (SETTING - 0.8))
    expected = RAMP * 2.5 / 3.3 + tau * math.log(SETTING / 5e-3)
    assert figures["startup_us"] * 1e-6 == pytest.approx(expected, abs=0.03e-6)
    assert printed["startup_settled"] == [1]


# A common-mode path of milliseconds drifts a few millivolts in the run. The
# targets come from operating points, so both figures fail.
def test_slow_common_mode_never_settles(tmp_path):
    figures, printed = run_tran(slow_stub(tmp_path), tmp_path / "run", ROWS)

    assert figures["cm_settle_ns"] == 1e6
    assert figures["startup_us"] == 1e6
    assert printed["startup_settled"] == [0]
    assert [printed[name.replace("settle", "settled").removesuffix("_ns")] for name in STEPS] == [[0]] * 6


def test_tran_rows_are_printed():
    assert harness.row_figures(bench="tran") <= set(ROWS)
