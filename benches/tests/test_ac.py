import math
import re

import pytest

import harness
from harness import CASES, FALLBACK, SETTING, TUNED, WINDOW, BenchError, run_bench

# STUB VALUES
GM_SLOPE = 150e-6  # S/V above the knee, filter and gm1 alike
KNEE = 0.8  # V
FILTER_CAP = 1e-12  # F per output
VDD = 3.3
SUPPLY_RESISTOR = 33e3
BIAS_CURRENT = 5e-6  # drawn from VDD through the IBIAS pin
LEAK = 10e6  # ohm across the gm1 outputs
MIM_UNIT = 2e-15 * (7.05 + 0.15) ** 2  # W = L = 7.05, as in benches/ac.sp
INTEGRATOR_CAP = 4 * MIM_UNIT  # F per output
SECOND_POLE = 100e6  # Hz

# BENCH SETTINGS
TARGET = 10e6
REFERENCE = 100e3
WINDOW_LOW = 1.0
WINDOW_HIGH = 1.6


def stub(name):
    return CASES / f"{name}.sp"


# The stage is C dVod/dt = gm (Vid - Vod), one pole at gm/(2 pi C). The bench
# takes its -3 dB point from the 100 kHz gain, which puts it at
# sqrt(fp^2 + 2 fref^2), 0.04 % above the pole at the low window end.
def cutoff(vc, cap=FILTER_CAP):
    pole = GM_SLOPE * (vc - KNEE) / (2 * math.pi * cap)
    return math.sqrt(pole**2 + 2 * REFERENCE**2)


def setting(cap=FILTER_CAP):
    pole = math.sqrt(TARGET**2 - 2 * REFERENCE**2)
    return KNEE + 2 * math.pi * cap * pole / GM_SLOPE


# WINDOW AND SETTING

def test_first_order_setting(tmp_path):
    figures, _ = run_bench(stub("first_order"), tmp_path)

    vc = setting()  # 0.8 V + 2 pi 1 pF 9.999 MHz / 150 uS/V = 1.2188 V
    gm = GM_SLOPE * (vc - KNEE)  # 62.83 uS
    idd = VDD / SUPPLY_RESISTOR + BIAS_CURRENT  # 105 uA
    assert figures["vc_10mhz_v"] == pytest.approx(vc, rel=0.01)
    assert figures["fc_min_mhz"] == pytest.approx(cutoff(WINDOW_LOW) / 1e6, rel=0.01)  # 4.777 MHz
    assert figures["fc_max_mhz"] == pytest.approx(cutoff(WINDOW_HIGH) / 1e6, rel=0.01)  # 19.10 MHz
    assert figures["tune_ratio"] == pytest.approx(cutoff(WINDOW_HIGH) / cutoff(WINDOW_LOW), rel=0.01)
    assert figures["idd_ua"] == pytest.approx(idd * 1e6, rel=0.01)
    assert figures["gm1_us"] == pytest.approx(gm * 1e6, rel=0.01)
    assert figures["gac_pdiss"] == pytest.approx(gm / (idd * VDD), rel=0.01)  # 0.1813 S/W


def test_row_figures_are_expected():
    assert harness.row_figures() <= set(TUNED)


# FALLBACK

@pytest.mark.parametrize("name, cap", [("above_window", 0.2e-12), ("below_window", 5e-12)])
def test_fallback_outside_window(tmp_path, name, cap):
    figures, printed = run_bench(stub(name), tmp_path, expect=FALLBACK)

    assert figures["fc_min_mhz"] == pytest.approx(cutoff(WINDOW_LOW, cap) / 1e6, rel=0.01)
    assert figures["fc_max_mhz"] == pytest.approx(cutoff(WINDOW_HIGH, cap) / 1e6, rel=0.01)
    assert (figures["fc_min_mhz"] > TARGET / 1e6) == (name == "above_window")
    assert (figures["fc_max_mhz"] < TARGET / 1e6) == (name == "below_window")
    assert figures["vc_fallback_v"] == 1.2
    assert set(printed).isdisjoint(SETTING)


# The two stubs share their window ends and differ only in how the filter's
# gm runs between them, so a figure that moves from one to the other was
# taken inside the window, at the setting or on the way to it.
def test_fallback_omits_only_setting_figures(tmp_path):
    straight, straight_printed = run_bench(stub("setting_straight"), tmp_path / "straight")
    bent, bent_printed = run_bench(stub("setting_bent"), tmp_path / "bent")
    _, fallback_printed = run_bench(stub("above_window"), tmp_path / "fallback", expect=FALLBACK)

    for name in WINDOW:
        assert bent[name] == pytest.approx(straight[name], rel=1e-4, abs=1e-6), name
    assert bent["vc_10mhz_v"] > straight["vc_10mhz_v"] + 0.05

    omitted = set(straight_printed) - set(fallback_printed)
    assert set(SETTING) <= omitted
    assert omitted.isdisjoint(WINDOW)
    for name in omitted:
        assert bent_printed[name] != pytest.approx(straight_printed[name], rel=0.01), name


def preset_measures(text):
    preset = set()
    measured = set()
    for line in text.splitlines():
        line = line.strip()
        let = re.match(r"let\s+(\w+)\s*=\s*-1$", line)
        if let:
            preset.add(let.group(1))
        meas = re.match(r"meas\s+\w+\s+(\w+)\s", line)
        if meas and meas.group(1) in preset:
            measured.add(meas.group(1))
    return measured


# Measures that keep -1 where they find no crossing must be allowed to fail,
# in every bench that includes the setting file and in the tran bench's own.
@pytest.mark.parametrize("deck, bench", [(harness.SETTING_FILE, "ac"), (harness.SETTING_FILE, "tran"), (harness.TRAN_DECK, "tran"),
                                         (harness.SETTING_FILE, "offset")])
def test_preset_measures_may_fail(deck, bench):
    measured = preset_measures(deck.read_text())
    assert measured
    assert measured <= harness.may_fail(name=bench)


# WINDOW COMMON MODE

@pytest.mark.parametrize("name, low, high", [("cm_low_worse", -30.0, 10.0), ("cm_high_worse", 10.0, -30.0)])
def test_window_cm_error(tmp_path, name, low, high):
    figures, _ = run_bench(stub(name), tmp_path)

    assert figures["window_cm_low_mv"] == pytest.approx(low, abs=0.01)
    assert figures["window_cm_high_mv"] == pytest.approx(high, abs=0.01)
    assert figures["window_cm_err_mv"] == pytest.approx(30.0, abs=0.01)


# BROKEN OUTPUTS

@pytest.mark.parametrize(
    "name, refusal",
    [("undriven_output", "vector outp is not available"), ("floating_output", "singular matrix")],
)
def test_broken_output_is_refused(tmp_path, name, refusal):
    text = harness.ngspice(stub(name), tmp_path / "raw")
    assert re.search(r"^Error: ", text, re.MULTILINE)

    with pytest.raises(BenchError, match=refusal):
        run_bench(stub(name), tmp_path / "checked")


def test_flat_gain_is_refused(tmp_path):
    text = harness.ngspice(stub("flat_gain"), tmp_path / "raw")
    printed = harness.read_figures(text, "flat_gain")
    assert "fc_min_mhz" not in printed and "fc_max_mhz" not in printed

    with pytest.raises(BenchError, match="no figure fc_min_mhz"):
        run_bench(stub("flat_gain"), tmp_path / "checked")


@pytest.mark.parametrize(
    "text, refusal",
    [
        ("window_cm_err_mv = nan\n", "window_cm_err_mv is not finite"),
        ("window_cm_low_mv = \n", "window_cm_low_mv is not a number"),
        ("fc_min_mhz = 4.1x\n", "fc_min_mhz is not a number"),
    ],
)
def test_garbled_figure_is_refused(text, refusal):
    with pytest.raises(BenchError, match=refusal):
        harness.read_figures(text, "log")


def test_repeated_figure_is_refused():
    figures = harness.read_figures("idd_ua = 105\nidd_ua = 106\n", "log")
    with pytest.raises(BenchError, match="idd_ua printed 2 times"):
        harness.single(figures, "idd_ua", "log")


def test_failed_measure_outside_may_fail_is_refused():
    text = "Error: measure  gref_at  find(AT) : out of interval\n"
    with pytest.raises(BenchError, match="gref_at"):
        harness.check_log(text, "log", {"fcut_at", "fcut_mid"})
    harness.check_log(text.replace("gref_at", "fcut_at"), "log", {"fcut_at", "fcut_mid"})


def test_missing_stub_is_refused(tmp_path):
    with pytest.raises(BenchError, match="stub library missing"):
        run_bench(CASES / "nokit.sp", tmp_path)


def test_missing_ngspice_is_refused(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(BenchError, match="ngspice is not on PATH"):
        harness.ngspice(stub("first_order"), tmp_path / "run")


def test_config_without_bench_is_refused(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[[bench]]\nname = "tran"\ndeck = "benches/tran.sp"\n')
    with pytest.raises(BenchError, match="0 benches named ac"):
        harness.may_fail(config)


# INTEGRATOR PHASE

# Phase + 90 deg = atan(2/(w C Rleak)) - atan(f/fp2) at 10 MHz, with C the
# four MIM units per output (456.0 fF) and Rleak = 10 Mohm: +0.3999 deg from
# the leak, and -5.7106 deg more from a 100 MHz second pole.
@pytest.mark.parametrize("name, second_pole", [("first_order", math.inf), ("integrator_pole", SECOND_POLE)])
def test_excess_phase_sign(tmp_path, name, second_pole):
    figures, _ = run_bench(stub(name), tmp_path)

    omega = 2 * math.pi * TARGET
    signed = math.degrees(math.atan(2 / (omega * INTEGRATOR_CAP * LEAK)) - math.atan(TARGET / second_pole))
    assert figures["excess_phase_signed_deg"] == pytest.approx(signed, abs=0.1)
    assert figures["excess_phase_deg"] == pytest.approx(abs(signed), abs=0.1)
    assert (figures["excess_phase_signed_deg"] < 0) == (name == "integrator_pole")


# INTEGRATOR SERVO

# The stub integrator has gm (vid + offset)/2 into 10 Mohm across its
# outputs, so A0 = gm R/2 and the servo leaves A0 offset/(1 + A0) at DC,
# where the open stage would sit at A0 offset (1.6 V for 5 mV).
@pytest.mark.parametrize("offset_mv", [5.0, -5.0])
def test_servo_holds_the_integrator_outputs_together(tmp_path, offset_mv):
    case = tmp_path / "integrator_offset.sp"
    case.write_text(stub("integrator_offset").read_text().replace(".param offset = 5m", f".param offset = {offset_mv}m"))
    figures, _ = run_bench(case, tmp_path / "run", TUNED + ("integrator_vod_mv",))
    clean, _ = run_bench(stub("first_order"), tmp_path / "clean", TUNED + ("integrator_vod_mv",))

    gain = 10 ** (figures["dc_gain_db"] / 20)
    assert figures["integrator_vod_mv"] == pytest.approx(offset_mv * gain / (1 + gain), abs=0.01)
    assert abs(figures["integrator_vod_mv"]) < 5.0
    assert figures["dc_gain_db"] == pytest.approx(clean["dc_gain_db"], abs=0.01)
    assert clean["integrator_vod_mv"] == pytest.approx(0.0, abs=1e-6)
