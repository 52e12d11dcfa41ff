import math
from dataclasses import dataclass, replace

import numpy as np
from scipy.optimize import brentq, minimize

# DEVICE LAWS
# i(X) is the drain current over K0 at overdrive X, with mobility reduction.
# "taylor" keeps the first order in theta, as chapters 5 and 6 of the thesis
# do; "exact" is the fitted law X^2 / (1 + theta X), whose fitted theta can
# be slightly negative.


@dataclass(frozen=True)
class Law:
    theta: float
    form: str = "taylor"

    def __post_init__(self):
        if self.form not in ("taylor", "exact"):
            raise ValueError(f"unknown device law '{self.form}'")

    def current(self, x):
        if self.form == "taylor":
            return x * x - self.theta * x ** 3
        return x * x / (1.0 + self.theta * x)

    def first(self, x):
        if self.form == "taylor":
            return 2.0 * x - 3.0 * self.theta * x * x
        if self.theta == 0.0:
            return 2.0 * x
        u = 1.0 + self.theta * x
        return (1.0 - 1.0 / (u * u)) / self.theta

    def second(self, x):
        if self.form == "taylor":
            return 2.0 - 6.0 * self.theta * x
        return 2.0 / (1.0 + self.theta * x) ** 3

    def third(self, x):
        if self.form == "taylor":
            return -6.0 * self.theta
        return -6.0 * self.theta / (1.0 + self.theta * x) ** 4


# COMMON-MODE RIPPLE AT gm2
# Each quad draws a v^2 current into each output. The replica returns all but
# a share epsilon of it, and leaves the same share of the quads' common-mode
# conductance, so with no CMFB the ripple does not depend on epsilon. The CMFB
# conductance and the load capacitance at the ripple frequency both shunt it.


@dataclass(frozen=True)
class CommonMode:
    feedforward_error: float  # epsilon, share of the v^2 current not returned
    cmfb_ratio: float  # CMFB conductance per output over gm, at the ripple frequency
    ripple_over_cutoff: float = 0.2  # 2 MHz over 10 MHz, which is omega C / gm
    quads: int = 2  # gm1 and gm2 both draw it, because v_out follows v_in at 1 MHz

    def residual(self):
        error = abs(self.feedforward_error)
        if error == 0.0:
            return 0.0
        return error / abs(complex(error + self.cmfb_ratio, self.ripple_over_cutoff))


# PROBLEM
# Coefficients are in units of K0 = mu0 C_ox W / (2 L) and the input is the
# differential voltage v, with v_GS = V_GS +- v/2. The ratios are those of
# section 5.2.1: DIS2 = a2 v / a1 and DIS3 = a3 v^2 / a1 at the peak swing v.


@dataclass(frozen=True)
class Problem:
    law: Law
    structure: str = "phase_set_2"  # or "two_mos", Table 5.1
    swing: float = 1.0  # peak differential input (V)
    limit: float = 0.01  # n
    supply: float = 5.0  # Vdd - Vss (V)
    lower: float = 0.01  # VLB on X (V)
    upper: float = 2.5  # VUB on X (V)
    mismatch: float = 0.0  # K mismatch dK/K0 of each pair, same sign in both
    common_mode: CommonMode | None = None

    def __post_init__(self):
        if self.structure not in ("phase_set_2", "two_mos"):
            raise ValueError(f"unknown structure '{self.structure}'")
        if self.common_mode is not None and self.structure != "phase_set_2":
            raise ValueError("the common-mode term belongs to the quad of phase set 2")
        if not 0.0 < self.lower < self.upper:
            raise ValueError(f"bounds {self.lower} V to {self.upper} V are empty")
        if self.limit <= 0.0:
            raise ValueError(f"limit n = {self.limit} must be positive")


@dataclass(frozen=True)
class Point:
    x1: float
    x2: float
    gac_pdiss: float  # S/W
    dis2: float
    dis3: float
    dis3_mobility: float
    dis3_common_mode: float


def evaluate(problem, x1, x2):
    law = problem.law
    d1 = law.first(x1) + law.first(x2)
    d2 = law.second(x1), law.second(x2)
    d3 = law.third(x1) + law.third(x2)
    if problem.structure == "phase_set_2":
        a1 = d1
        a2 = problem.mismatch * (d2[0] + d2[1]) / 4.0
        a3 = d3 / 24.0
        power = 2.0 * (law.current(x1) + law.current(x2)) * problem.supply
    else:
        a1 = d1 / 2.0
        a2 = (d2[0] - d2[1]) / 8.0
        a3 = d3 / 48.0
        power = (law.current(x1) + law.current(x2)) * problem.supply
    if a1 <= 0.0 or power <= 0.0:
        raise ValueError(f"no transconductance or no current at X = ({x1}, {x2}) V")

    v = problem.swing
    dis3_mobility = abs(a3) * v * v / a1
    dis3_common_mode = 0.0
    if problem.common_mode is not None:
        ripple = problem.common_mode
        dis3_common_mode = ripple.residual() * ripple.quads * (d2[0] + d2[1]) ** 2 * v * v / (8.0 * a1 * a1)

    # The terms add as magnitudes. The ripple always compresses gm2 (the v^2
    # current pulls its gates down), and so does mobility where theta > 0.
    return Point(
        x1=x1,
        x2=x2,
        gac_pdiss=a1 / power,
        dis2=abs(a2) * v / a1,
        dis3=dis3_mobility + dis3_common_mode,
        dis3_mobility=dis3_mobility,
        dis3_common_mode=dis3_common_mode,
    )


# FEASIBILITY
RELATIVE_TOLERANCE = 1e-7


def violations(problem, point):
    found = []
    allowed = problem.limit * (1.0 + RELATIVE_TOLERANCE)
    if point.dis2 > allowed:
        found.append(f"DIS2 = {point.dis2:.6g} above n = {problem.limit:.6g}")
    if point.dis3 > allowed:
        found.append(f"DIS3 = {point.dis3:.6g} above n = {problem.limit:.6g}")
    for name, x in (("X1", point.x1), ("X2", point.x2)):
        if x < problem.lower * (1.0 - RELATIVE_TOLERANCE):
            found.append(f"{name} = {x:.6g} V below the lower bound {problem.lower} V")
        if x > problem.upper * (1.0 + RELATIVE_TOLERANCE):
            found.append(f"{name} = {x:.6g} V above the upper bound {problem.upper} V")
    return found


def binding(problem, point):
    active = []
    margin = 1e-5 * problem.limit
    if problem.limit - point.dis2 < margin:
        active.append("dis2")
    if problem.limit - point.dis3 < margin:
        active.append("dis3")
    for x in (point.x1, point.x2):
        if x - problem.lower < 1e-6:
            active.append("lower")
        if problem.upper - x < 1e-6:
            active.append("upper")
    return sorted(set(active))


# SOLVER

@dataclass(frozen=True)
class Result:
    feasible: bool
    point: Point | None
    binding: tuple
    message: str


def starts(problem, count=4):
    grid = np.linspace(problem.lower, problem.upper, count + 2)[1:-1]
    points = [(problem.lower, problem.lower)]  # the start of the thesis's program
    points += [(a, b) for a in grid for b in grid]
    return points


def best(results):
    """Highest g_ac/P_diss among the feasible results, the first one on a tie."""
    chosen = None
    for result in results:
        if result.feasible and (chosen is None or result.point.gac_pdiss > chosen.point.gac_pdiss):
            chosen = result
    return chosen


def solve(problem):
    """Maximise g_ac/P_diss with SLSQP under DIS2, DIS3 <= n and the bounds."""

    def objective(x):
        return -evaluate(problem, x[0], x[1]).gac_pdiss

    def margins(x):
        point = evaluate(problem, x[0], x[1])
        return np.array([problem.limit - point.dis2, problem.limit - point.dis3]) / problem.limit

    bounds = [(problem.lower, problem.upper)] * 2
    results = []
    for start in starts(problem):
        try:
            run = minimize(objective, np.array(start), method="SLSQP", bounds=bounds,
                           constraints=[{"type": "ineq", "fun": margins}],
                           options={"maxiter": 500, "ftol": 1e-13})
        except ValueError:
            continue  # a start where the structure has no transconductance
        x1, x2 = (float(value) for value in run.x)
        try:
            point = evaluate(problem, x1, x2)
        except ValueError:
            continue
        problems = violations(problem, point)
        feasible = run.success and not problems
        results.append(Result(feasible, point, tuple(binding(problem, point)),
                              "optimum" if feasible else "; ".join(problems) or run.message))

    chosen = best(results)
    if chosen is not None:
        return chosen
    reasons = sorted({result.message for result in results}) or ["no start could be evaluated"]
    return Result(False, None, (), "infeasible: " + " | ".join(reasons[:3]))


def solve_relaxing(problem, step=0.01, top=0.10):
    """The procedure of section 6.1: raise n by one step until a solution exists."""
    steps = int(round((top - problem.limit) / step))
    for index in range(max(steps, 0) + 1):
        trial = replace(problem, limit=problem.limit + index * step)
        result = solve(trial)
        if result.feasible:
            return trial.limit, result
    return None, result


# DESIGN HELPERS

def overdrive_for(law, transconductance_over_k0, top=2.5):
    """Balanced overdrive X of the quad whose a1 K0 is the given transconductance."""

    def gap(x):
        return 2.0 * law.first(x) - transconductance_over_k0

    if gap(top) < 0.0:
        raise ValueError(f"transconductance {transconductance_over_k0:.4g} K0 not reached below X = {top} V")
    return brentq(gap, 1e-9, top, xtol=1e-13)


def minimum_overdrive(problem):
    """Smallest balanced X that meets the ratios, the design's optimum."""
    result = solve(problem)
    if not result.feasible:
        raise ValueError(f"no bias meets n = {problem.limit}: {result.message}")
    return result


def sine_harmonics(point):
    """HD2 and HD3 of a sine whose peak is the swing: a half and a quarter of the ratios."""
    return point.dis2 / 2.0, point.dis3 / 4.0


def decibels(ratio):
    return 20.0 * math.log10(ratio) if ratio > 0.0 else float("-inf")
