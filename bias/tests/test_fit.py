from pathlib import Path

import numpy as np
import pytest

from bias import fit, sweep

FIXTURES = Path(__file__).resolve().parents[2] / "tests" / "fixtures" / "bias"

TABLE_THRESHOLD = 0.77  # V, square law at tt 27 C
TABLE_MOBILITY_COX = 88e-6  # A/V^2, square law at tt 27 C
GATE_VOLTAGE = 0.4 + 0.01 * np.arange(181)


def synthetic(k0, threshold, theta):
    current = fit.model_current(GATE_VOLTAGE, k0, threshold, theta)
    return GATE_VOLTAGE, np.where(current > 0, current, 1e-12)


# SYNTHETIC SWEEPS

def test_fit_recovers_model():
    result = fit.fit_sweep(*synthetic(46.8e-6, 0.7835, 0.0566), 5.8, 5.8)
    assert result.k0 == pytest.approx(46.8e-6, rel=1e-8)
    assert result.threshold == pytest.approx(0.7835, abs=1e-8)
    assert result.theta == pytest.approx(0.0566, abs=1e-8)
    assert result.points == 80  # 0.2 V to 1.0 V of overdrive on the 10 mV grid
    assert result.rms < 1e-9


def test_fit_recovers_square_law():
    voltage, current = synthetic(44.1e-6, 0.777, 0.0)
    full = fit.fit_sweep(voltage, current, 5.8, 5.8)
    square = fit.fit_sweep(voltage, current, 5.8, 5.8, square_law=True)
    assert full.theta == pytest.approx(0.0, abs=1e-8)
    for result in (full, square):
        assert result.k0 == pytest.approx(44.1e-6, rel=1e-8)
        assert result.threshold == pytest.approx(0.777, abs=1e-8)
        assert result.mobility_cox == pytest.approx(88.2e-6, rel=1e-8)


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)], ids=["rising", "falling"])
def test_point_set_settles_on_fitted_threshold(order):
    # The line through sqrt(I_D) puts V_th below 0.953 V, so the first round
    # takes points from 1.14 V, which the fitted V_th moves to 1.16 V.
    voltage, current = synthetic(40e-6, 0.953, 0.3)
    result = fit.fit_sweep(voltage[order], current[order], 3.0, 3.0)
    assert result.points == 80
    assert result.rounds == 2
    assert result.threshold == pytest.approx(0.953, abs=1e-8)
    assert result.theta == pytest.approx(0.3, abs=1e-8)

    lower = fit.fit_sweep(*(array[order] for array in synthetic(40e-6, 0.78, 0.3)), 3.0, 3.0)
    assert lower.points == 81


def test_too_few_points_is_an_error():
    # A sweep that stops at 1.22 V leaves 8 points above 0.2 V of overdrive.
    voltage, current = synthetic(40e-6, 0.95, 0.05)
    top = voltage <= 1.22 + 1e-9
    with pytest.raises(fit.FitError, match="8 points with 0.2 V to 1.0 V of overdrive"):
        fit.fit_sweep(voltage[top], current[top], 5.8, 5.8)


def test_slightly_negative_theta_is_kept():
    result = fit.fit_sweep(*synthetic(40e-6, 0.78, -0.02), 5.8, 5.8)
    assert result.theta == pytest.approx(-0.02, abs=1e-8)


def test_law_that_folds_over_is_an_error(monkeypatch):
    real = fit.least_squares

    def folding(residuals, start, **options):
        result = real(residuals, [start[0], start[1], 0.0], **options)
        result.x = result.x.copy()
        result.x[2] = -1.5
        return result

    monkeypatch.setattr(fit, "least_squares", folding)
    with pytest.raises(fit.FitError, match="folds the law over"):
        fit.fit_sweep(*synthetic(40e-6, 0.78, 0.05), 5.8, 5.8)


def test_fit_that_does_not_converge_is_an_error():
    with pytest.raises(fit.FitError, match="did not converge"):
        fit.fit_sweep(*synthetic(40e-6, 0.78, -1.05), 5.8, 5.8)


# PHASE

def test_hand_phase():
    # 3.9 eps0 / 11.6 nm = 2.977 mF/m^2, times 4/15 W L = 26.70 fF,
    # times 2 pi 10 MHz / 31.6 uS = 53.10 mrad = 3.042 deg.
    assert fit.hand_phase(11.6e-9, 5.8, 5.8, 31.6e-6) == pytest.approx(-3.042, rel=0.01)


# COMMITTED SWEEP

def test_fit_of_committed_quad_sweep():
    voltage, current = sweep.read_sweep(FIXTURES / "quad_sweep_tt_27.txt")
    square = fit.fit_sweep(voltage, current, 5.8, 5.8, square_law=True)
    assert square.threshold == pytest.approx(TABLE_THRESHOLD, rel=0.1)
    assert square.mobility_cox == pytest.approx(TABLE_MOBILITY_COX, rel=0.1)

    full = fit.fit_sweep(voltage, current, 5.8, 5.8)
    assert full.theta > 0
    assert full.rms < square.rms
    assert full.points >= fit.MIN_POINTS
