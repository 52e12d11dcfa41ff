import math

import numpy as np
import pytest
from scipy.optimize import brentq

from bias import optimum as opt

THETA = 0.041  # the 1.5 um process of chapter 6


def thesis(**changes):
    return opt.Problem(opt.Law(THETA), **changes)


def x_at_dis3(problem, target):
    return brentq(lambda x: opt.evaluate(problem, x, x).dis3 - target, 0.05, 2.5, xtol=1e-14)


# TABLE 6.1, PHASE SET 2, MULTIVARIABLE ROW

def test_table_6_1_phase_set_2():
    result = opt.solve(thesis())
    assert result.feasible
    point = result.point
    assert point.x1 == pytest.approx(point.x2, abs=1e-6)
    assert point.x1 == pytest.approx(0.5298, abs=1e-4)
    assert abs(point.gac_pdiss - 0.3733) <= 1e-4
    assert result.binding == ("dis3",)

    # Table 6.1 prints V_GS = X + 0.846 V. Its lower bound X = 0.01 V appears
    # as 0.856 V in five rows, so chapter 6 used V_th = 0.846 V there.
    assert round(point.x1 + 0.846, 3) == 1.376


def test_appendix_c_point_is_feasible_but_not_the_optimum():
    problem = thesis(structure="two_mos")
    printed = opt.evaluate(problem, 0.7686, 0.4352)
    assert not opt.violations(problem, printed)
    assert printed.gac_pdiss == pytest.approx(0.3044, abs=1e-3)
    result = opt.solve(problem)
    assert result.point.gac_pdiss > printed.gac_pdiss + 0.05


# BOUNDS OF THE OPTIMISER

def test_constraint_at_n_and_just_above():
    problem = thesis()
    at_n = x_at_dis3(problem, problem.limit)
    just_above = x_at_dis3(problem, problem.limit * (1.0 + 1e-5))
    assert just_above < at_n
    assert not opt.violations(problem, opt.evaluate(problem, at_n, at_n))
    found = opt.violations(problem, opt.evaluate(problem, just_above, just_above))
    assert found and "DIS3" in found[0]


def test_solution_sits_on_the_constraint():
    for limit in (0.01, 0.02):
        result = opt.solve(thesis(limit=limit))
        assert result.point.dis3 == pytest.approx(limit, rel=1e-6)
    looser = opt.solve(thesis(limit=0.02)).point
    tighter = opt.solve(thesis(limit=0.01)).point
    assert looser.x1 < tighter.x1 and looser.gac_pdiss > tighter.gac_pdiss


def test_smallest_limit_inside_the_bounds():
    # The least DIS3 in the box is at X = VUB = 2.5 V.
    problem = thesis()
    floor = opt.evaluate(problem, 2.5, 2.5).dis3
    assert floor == pytest.approx(0.0205 / 8.4625, rel=1e-9)

    inside = opt.solve(thesis(limit=floor * 1.001))
    assert inside.feasible and inside.point.x1 > 2.4

    outside = opt.solve(thesis(limit=floor * 0.999))
    assert not outside.feasible and outside.point is None
    assert outside.message.startswith("infeasible")


def test_upper_bound_just_above_and_below_the_optimum():
    x_opt = opt.solve(thesis()).point.x1
    above = opt.solve(thesis(upper=x_opt + 1e-3))
    assert above.feasible and above.point.x1 == pytest.approx(x_opt, abs=1e-6)
    below = opt.solve(thesis(upper=x_opt - 1e-3))
    assert not below.feasible


def test_lower_bound_above_the_optimum():
    result = opt.solve(thesis(lower=0.6))
    assert result.feasible
    assert result.point.x1 == pytest.approx(0.6, abs=1e-9)
    assert "lower" in result.binding and "dis3" not in result.binding


@pytest.mark.parametrize("mismatch, expected", [(0.03, "dis2"), (0.01, "dis3")])
def test_hd2_from_mismatch_binds_past_theta_v_over_2(mismatch, expected):
    # DIS2 = dK/K0 v / a1 and DIS3 = theta v^2 / (2 a1), so DIS2 binds once
    # dK/K0 exceeds theta v / 2 = 0.0205.
    result = opt.solve(thesis(mismatch=mismatch))
    assert result.feasible
    assert result.binding == (expected,)


def test_relaxing_the_limit():
    floor = opt.evaluate(thesis(), 2.5, 2.5).dis3
    limit, result = opt.solve_relaxing(thesis(limit=0.001), step=0.001, top=0.01)
    assert limit == pytest.approx(math.ceil(floor / 0.001) * 0.001)
    assert result.feasible

    limit, result = opt.solve_relaxing(thesis(limit=0.0001, upper=0.3), step=0.001, top=0.005)
    assert limit is None and not result.feasible


# PICKING THE BEST START

def fake(gac_pdiss, feasible=True):
    point = opt.Point(0.5, 0.5, gac_pdiss, 0.0, 0.0, 0.0, 0.0)
    return opt.Result(feasible, point, (), "optimum")


def test_best_in_both_orders():
    low, high = fake(0.30), fake(0.35)
    assert opt.best([low, high]) is high
    assert opt.best([high, low]) is high
    rejected = fake(0.50, feasible=False)
    assert opt.best([rejected, low]) is low
    assert opt.best([low, rejected]) is low
    assert opt.best([rejected]) is None


# COMMON-MODE RIPPLE

def test_residual_of_the_common_mode_path():
    assert opt.CommonMode(0.0, 1.6).residual() == 0.0
    # Without a CMFB the feedforward share cancels out.
    for error in (0.01, 0.5, 1.0):
        assert opt.CommonMode(error, 0.0, ripple_over_cutoff=0.0).residual() == pytest.approx(1.0)
    assert opt.CommonMode(0.05, 1.6).residual() == pytest.approx(0.05 / math.hypot(1.65, 0.2), rel=1e-12)


def test_common_mode_term_against_a_square_law_solve():
    x1, x2, swing = 0.30, 0.42, 0.2
    problem = opt.Problem(opt.Law(0.0), swing=swing,
                          common_mode=opt.CommonMode(1.0, 0.0, ripple_over_cutoff=0.0))
    model = opt.evaluate(problem, x1, x2).dis3_common_mode

    # KCL of one output with the loads fixed at the quiescent current: gm1
    # with its gate common mode held, gm2 with its gates on the outputs.
    def gm2_current(v):
        shift = brentq(lambda d: (x1 + d) ** 2 + (x2 + d) ** 2 + v * v - x1 * x1 - x2 * x2, -0.2, 0.0)
        high = (x1 + shift + v / 2) ** 2 + (x2 + shift + v / 2) ** 2
        low = (x1 + shift - v / 2) ** 2 + (x2 + shift - v / 2) ** 2
        return high - low

    inputs = np.linspace(-0.02, 0.02, 41)
    linear, cubic = np.linalg.lstsq(np.vstack([inputs, inputs ** 3]).T,
                                    [gm2_current(v) for v in inputs], rcond=None)[0]
    assert cubic < 0.0  # compressive
    assert model == pytest.approx(abs(cubic) * swing ** 2 / linear, rel=1e-3)


def test_common_mode_term_against_the_review_hand_value():
    # HD3 of a sine of peak A is A^2 / (16 X^2) with nothing cancelling the ripple.
    x, amplitude = 0.36, 0.2
    problem = opt.Problem(opt.Law(0.0), swing=amplitude,
                          common_mode=opt.CommonMode(1.0, 0.0, ripple_over_cutoff=0.0))
    hd2, hd3 = opt.sine_harmonics(opt.evaluate(problem, x, x))
    assert hd2 == 0.0
    assert hd3 == pytest.approx(amplitude ** 2 / (16 * x * x), rel=1e-12)


def test_mobility_hd3_against_a_polynomial_fit():
    law = opt.Law(0.2, "exact")
    x, swing = 0.4, 0.2
    point = opt.evaluate(opt.Problem(law, swing=swing), x, x)

    def quad(v):
        return 2.0 * (law.current(x + v / 2) - law.current(x - v / 2))

    inputs = np.linspace(-0.05, 0.05, 41)
    linear, cubic, fifth = np.linalg.lstsq(np.vstack([inputs, inputs ** 3, inputs ** 5]).T,
                                           [quad(v) for v in inputs], rcond=None)[0]
    assert cubic < 0.0
    assert point.dis3_mobility == pytest.approx(abs(cubic) * swing ** 2 / linear, rel=1e-4)


# DEVICE LAWS

@pytest.mark.parametrize("form", ["taylor", "exact"])
def test_law_derivatives(form):
    law = opt.Law(0.15, form)
    x, step = 0.45, 1e-3
    first = (law.current(x + step) - law.current(x - step)) / (2 * step)
    second = (law.first(x + step) - law.first(x - step)) / (2 * step)
    third = (law.second(x + step) - law.second(x - step)) / (2 * step)
    assert law.first(x) == pytest.approx(first, rel=1e-6)
    assert law.second(x) == pytest.approx(second, rel=1e-6)
    assert law.third(x) == pytest.approx(third, rel=1e-5)


def test_overdrive_for_a_transconductance():
    assert opt.overdrive_for(opt.Law(0.0), 1.2) == pytest.approx(0.3, rel=1e-12)
    law = opt.Law(0.2, "exact")
    x = opt.overdrive_for(law, 1.2)
    assert 2.0 * law.first(x) == pytest.approx(1.2, rel=1e-12)
    assert x > 0.3
    with pytest.raises(ValueError, match="not reached"):
        opt.overdrive_for(law, 100.0)


def test_refused_inputs():
    with pytest.raises(ValueError, match="unknown device law"):
        opt.Law(0.04, "cubic")
    with pytest.raises(ValueError, match="unknown structure"):
        thesis(structure="phase_set_9")
    with pytest.raises(ValueError, match="empty"):
        thesis(lower=1.0, upper=0.5)
    with pytest.raises(ValueError, match="belongs to the quad"):
        thesis(structure="two_mos", common_mode=opt.CommonMode(0.05, 1.6))
    with pytest.raises(ValueError, match="no transconductance"):
        opt.evaluate(opt.Problem(opt.Law(1.0)), 2.0, 2.0)
    with pytest.raises(ValueError, match="no transconductance or no current"):
        opt.evaluate(opt.Problem(opt.Law(-0.6, "exact")), 2.0, 2.0)
