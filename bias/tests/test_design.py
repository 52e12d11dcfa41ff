import math

import pytest

from bias import design
from bias import optimum as opt

RIPPLE = opt.CommonMode(0.05, 1.6)


def device(process="tt", temp=27, k0=44e-6, vth=0.77, theta=0.0, aspect=1.0):
    return design.Device(process, temp, k0, vth, theta, aspect)


def test_cap_corners():
    assert design.capacitance("ss") == pytest.approx(1.115e-12)
    assert design.capacitance("ff") == pytest.approx(0.885e-12)
    assert design.capacitance("sf") == pytest.approx(1e-12)


def test_square_law_setting_by_hand():
    # gm = 4 K0 X, so X = 2 pi 10 MHz 1 pF / (4 * 44 uA/V^2) = 0.357 V.
    found = design.setting(device(), 1.0, RIPPLE)
    x = 2 * math.pi * 10e6 * 1e-12 / (4 * 44e-6)
    assert found.overdrive == pytest.approx(x, rel=1e-9)
    assert found.vc == pytest.approx(0.77 + x, rel=1e-9)
    assert found.quad_current == pytest.approx(4 * 44e-6 * x * x, rel=1e-9)
    assert found.fc_low == pytest.approx(4 * 44e-6 * 0.23 / (2 * math.pi * 1e-12), rel=1e-9)
    assert found.tune_ratio == pytest.approx(0.83 / 0.23, rel=1e-9)
    assert found.gac_pdiss(3.3) == pytest.approx(1 / (x * 3.3), rel=1e-9)


def test_aspect_scales_k0():
    wide = device(k0=88e-6, aspect=2.0)
    assert wide.k0_at(1.0) == pytest.approx(44e-6)
    assert design.transconductance(wide, 1.0, 1.2) == pytest.approx(design.transconductance(device(), 1.0, 1.2))
    assert design.transconductance(device(), 1.0, 0.7) == 0.0


def test_aspect_limits_pick_the_limiting_corner_in_both_orders():
    slow = device("ss", 125, k0=26e-6, vth=0.90)
    fast = device("sf", 125, k0=27e-6, vth=0.57)
    for order in ([slow, fast], [fast, slow]):
        least, greatest, limiting = design.aspect_limits(order, RIPPLE)
        assert limiting["least"][0] is slow
        assert limiting["greatest"][0] is fast
        assert least == pytest.approx(10e6 / design.cutoff(slow, 1.0, 1.6), rel=1e-12)
        assert greatest <= 10e6 / design.cutoff(fast, 1.0, 1.0) * (1 + 1e-12)


def test_aspect_limit_from_the_ratios():
    # A large theta and a small overdrive at the setting make the ratios bind
    # before tune_low does.
    strong = device("ff", -40, k0=70e-6, vth=0.95, theta=0.0)
    ripple = opt.CommonMode(1.0, 0.0)
    least, greatest, limiting = design.aspect_limits([strong], ripple)
    assert limiting["greatest"][1] == "ratios"
    x_min = design.minimum_overdrive(strong, ripple).point.x1
    assert greatest == pytest.approx(design.target_transconductance("ff") / (70e-6 * 4 * x_min), rel=1e-9)


def test_worst_in_both_orders():
    low, high = {"x": 0.2}, {"x": 0.4}
    assert design.worst([low, high], key=lambda item: item["x"]) is low
    assert design.worst([high, low], key=lambda item: item["x"]) is low
    assert design.worst([low, high], key=lambda item: item["x"], greatest=True) is high
    assert design.worst([high, low], key=lambda item: item["x"], greatest=True) is high


def test_infeasible_corner_is_an_error():
    with pytest.raises(ValueError, match="infeasible"):
        design.minimum_overdrive(device(theta=0.3), opt.CommonMode(1.0, 0.0), limit=1e-4)


def test_offset_by_hand():
    # 12.5 mV um / 5.8 um / sqrt 2 = 1.524 mV per quad, 18.5 mV um / sqrt(200) um
    # = 1.308 mV per load pair, and gm1 and gm2 add.
    value = design.filter_offset_3sigma(5.8, 5.8, load_area=200.0, overdrive_ratio=1.0)
    assert value == pytest.approx(3 * math.sqrt(2) * math.hypot(1.5240e-3, 1.3081e-3), rel=1e-3)
    assert value == pytest.approx(8.52e-3, abs=0.01e-3)


def test_feedforward_error_for_a_probe_figure():
    # Square law at X = 0.357 V, so HD3 = r v^2 / (16 X^2) with r = e / |e + 1.6 + 0.2 j|.
    target = -48.0
    error = design.feedforward_error_for(device(), 1.0, target, 1.6)
    x = design.setting(device(), 1.0, RIPPLE).overdrive
    residual = 10 ** (target / 20) * 16 * x * x / design.SWING ** 2
    assert residual == pytest.approx(error / abs(complex(error + 1.6, 0.2)), rel=1e-6)
    with pytest.raises(ValueError, match="not reached"):
        design.feedforward_error_for(device(), 1.0, -10.0, 1.6)
    with pytest.raises(ValueError, match="exceeded"):
        design.feedforward_error_for(device(theta=0.3), 1.0, -120.0, 1.6)
