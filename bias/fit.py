import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares


EPSILON_0 = 8.8541878128e-12  # F/m
OXIDE_PERMITTIVITY = 3.9
FREQUENCY = 10e6  # Hz

START_WINDOW = (1.0, 1.8)  # V_GS of the first estimate, V
OVERDRIVE = (0.2, 1.0)  # V_GS - V_th of the fit, V
MIN_POINTS = 10
MAX_ROUNDS = 20


class FitError(Exception):
    pass


@dataclass(frozen=True)
class Fit:
    k0: float  # A/V^2
    threshold: float  # V
    theta: float  # 1/V
    rms: float  # relative
    points: int
    rounds: int
    width: float  # um
    length: float  # um

    @property
    def mobility_cox(self):  # A/V^2
        return 2 * self.k0 * self.length / self.width


def model_current(gate_voltage, k0, threshold, theta):
    overdrive = np.maximum(np.asarray(gate_voltage, dtype=float) - threshold, 0.0)
    return k0 * overdrive**2 / (1 + theta * overdrive)


def fit_sweep(gate_voltage, drain_current, width, length, square_law=False, source="sweep"):
    voltage = np.asarray(gate_voltage, dtype=float)
    current = np.asarray(drain_current, dtype=float)
    if voltage.ndim != 1 or voltage.shape != current.shape:
        raise FitError(f"{source}: {voltage.shape} gate voltages against {current.shape} currents")
    window = (voltage >= START_WINDOW[0] - 1e-6) & (voltage <= START_WINDOW[1] + 1e-6)
    if window.sum() < MIN_POINTS:
        raise FitError(f"{source}: {window.sum()} points in {START_WINDOW[0]} V to {START_WINDOW[1]} V, "
                       f"need {MIN_POINTS}")
    if not np.all(np.isfinite(current)) or np.any(current[window] <= 0):
        raise FitError(f"{source}: drain current is not positive and finite")

    # start from a line through sqrt(I_D)
    slope, intercept = np.polyfit(voltage[window], np.sqrt(current[window]), 1)
    if slope <= 0:
        raise FitError(f"{source}: sqrt(I_D) does not rise with V_GS")
    scale = slope**2
    start = [1.0, -intercept / slope] if square_law else [1.0, -intercept / slope, 0.0]

    # The points are chosen by overdrive, so that moderate inversion at the
    # cold high-threshold corners stays out of the fit. Fit until the set settles.
    def strong(threshold):
        overdrive = voltage - threshold
        return (overdrive >= OVERDRIVE[0] - 1e-9) & (overdrive <= OVERDRIVE[1] + 1e-9)

    used = strong(start[1])
    for rounds in range(1, MAX_ROUNDS + 1):
        if used.sum() < MIN_POINTS:
            raise FitError(f"{source}: {used.sum()} points with {OVERDRIVE[0]} V to {OVERDRIVE[1]} V of "
                           f"overdrive, need {MIN_POINTS}")
        if np.any(current[used] <= 0):
            raise FitError(f"{source}: drain current in the fit is not positive")
        voltage_used, current_used = voltage[used], current[used]

        def residuals(parameters):
            theta = 0.0 if square_law else parameters[2]
            return model_current(voltage_used, parameters[0] * scale, parameters[1], theta) / current_used - 1

        result = least_squares(residuals, start, method="lm", xtol=1e-12, ftol=1e-12, gtol=1e-12)
        if not result.success:
            raise FitError(f"{source}: fit did not converge: {result.message}")
        start = result.x
        settled = strong(result.x[1])
        if np.array_equal(settled, used):
            break
        used = settled
    else:
        raise FitError(f"{source}: point set still changing after {MAX_ROUNDS} rounds")

    k0 = result.x[0] * scale
    theta = 0.0 if square_law else float(result.x[2])
    if k0 <= 0:
        raise FitError(f"{source}: K0 = {k0:.4g} A/V^2 is not positive")
    # theta is a curvature of the fit, not a physical mobility; it comes out
    # slightly negative at 125 C, where the device is a little steeper than
    # the square law. Only a law that folds over inside the window is refused.
    if 1 + theta * OVERDRIVE[1] <= 0:
        raise FitError(f"{source}: theta = {theta:.4g} 1/V folds the law over below {OVERDRIVE[1]} V of overdrive")
    rms = float(np.sqrt(np.mean(result.fun**2)))
    return Fit(float(k0), float(result.x[1]), theta, rms, int(used.sum()), rounds, width, length)


def fit_device(result, square_law=False, source="sweep"):
    device = result.device
    return fit_sweep(result.gate_voltage, result.drain_current, device.width, device.length, square_law, source)


# PHASE

def oxide_capacitance(toxe):  # F/m^2
    return OXIDE_PERMITTIVITY * EPSILON_0 / toxe


def hand_phase(toxe, width, length, gm, frequency=FREQUENCY):  # deg, width and length in um
    channel = 4 / 15 * oxide_capacitance(toxe) * width * 1e-6 * length * 1e-6
    return -math.degrees(2 * math.pi * frequency * channel / gm)


def device_phase(result):
    return hand_phase(result.toxe, result.device.width, result.device.length, result.gm)
