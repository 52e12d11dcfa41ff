import math

import pytest
from scipy.optimize import minimize_scalar

from bias import closed_form as cf

SUPPLY = cf.TABLE_4_1_SUPPLY
V_TH = cf.APPENDIX_C_THRESHOLD
V_FIXED = cf.TABLE_4_1_FIXED

# Eqn 3.10 is the phase set 2 function with V_GS1 in place of V_b, yet the
# thesis prints other values at three of these points. No single V_th fits
# them (0.774 V, 0.780 V and 0.839 V would be needed), so they stay as misses.
TWO_MOS_MISSES = {1.0, 1.2, 1.5}
ROWS = [(structure, phase_set, v_bias, printed)
        for structure, phase_set, points in cf.TABLE_4_2 for v_bias, printed in points]

agrees = cf.agrees_with_print


# TABLE 4.2 ROWS

@pytest.mark.parametrize("structure, phase_set, v_bias, printed", ROWS)
def test_table_4_2_rows(structure, phase_set, v_bias, printed):
    if phase_set is None and v_bias in TWO_MOS_MISSES:
        pytest.xfail("Table 4.2 two-MOS unbalanced row differs from eqn 3.10 at every V_th")
    value = cf.table_4_2_value(phase_set, v_bias)
    assert agrees(value, printed), (structure, v_bias, value, printed)


def test_table_4_2_has_the_rows_of_the_issue():
    structures = [row[0] for row in cf.TABLE_4_2]
    assert "Two-MOS unbalanced" in structures and "Four-MOS balanced, phase set 2" in structures
    assert len(ROWS) == 17


def test_the_misses_are_real():
    for v_bias in TWO_MOS_MISSES:
        printed = dict(cf.TABLE_4_2[0][2])[v_bias]
        assert not agrees(cf.table_4_2_value(None, v_bias), printed)


def test_two_mos_balanced_row():
    assert agrees(cf.two_mos_balanced(1.6, V_TH, SUPPLY), "0.25")


def test_phase_set_2_optimum_is_the_bold_row():
    optimum = cf.four_mos_independent_optimum(2, V_FIXED, V_TH)
    assert optimum.reachable
    assert round(optimum.voltage, 2) == 1.13
    value = cf.four_mos_balanced(2, optimum.voltage, V_FIXED, V_TH, SUPPLY)
    assert agrees(value, "0.301")
    assert value == pytest.approx(cf.four_mos_optimum_value(2, V_FIXED, V_TH, SUPPLY), rel=1e-12)


def test_two_mos_optimum_matches_its_bold_row():
    v_opt = cf.two_mos_independent_optimum(V_FIXED, V_TH)
    assert round(v_opt, 2) == 1.13
    assert agrees(cf.two_mos_unbalanced(V_FIXED, v_opt, V_TH, SUPPLY), "0.301")


def test_one_unit_of_the_last_digit():
    assert agrees(1.0, "1")
    assert not agrees(2.01, "1")
    assert agrees(0.3018, "0.301")
    assert not agrees(0.3021, "0.301")
    assert agrees(0.0589, "0.0588")
    assert not agrees(0.0590, "0.0588")


# CLOSED FORMS AGAINST A NUMERICAL MAXIMUM

def numerical_maximum(function, low, high):
    result = minimize_scalar(lambda v: -function(v), bounds=(low, high), method="bounded",
                             options={"xatol": 1e-10})
    assert result.success
    return result.x


@pytest.mark.parametrize("phase_set", [1, 2, 5])
@pytest.mark.parametrize("v_b", [1.2, 1.6, 2.2])
def test_independent_optimum_is_the_maximum(phase_set, v_b):
    optimum = cf.four_mos_independent_optimum(phase_set, v_b, V_TH)
    low = v_b + 1e-3 if phase_set == 1 else V_TH + 1e-3
    found = numerical_maximum(lambda v: cf.four_mos_balanced(phase_set, v, v_b, V_TH, SUPPLY), low, 6.0)
    assert optimum.voltage == pytest.approx(found, abs=1e-5)
    value = cf.four_mos_balanced(phase_set, optimum.voltage, v_b, V_TH, SUPPLY)
    assert value == pytest.approx(cf.four_mos_optimum_value(phase_set, v_b, V_TH, SUPPLY), rel=1e-9)


def test_phase_set_3_grows_towards_threshold():
    optimum = cf.four_mos_independent_optimum(3, V_FIXED, V_TH)
    assert not optimum.reachable and optimum.voltage == V_TH
    near = cf.four_mos_balanced(3, V_TH + 1e-6, V_FIXED, V_TH, SUPPLY)
    assert near == pytest.approx(cf.four_mos_optimum_value(3, V_FIXED, V_TH, SUPPLY), rel=1e-6)
    assert cf.four_mos_balanced(3, V_TH + 0.1, V_FIXED, V_TH, SUPPLY) < near


def local_maximum(function, centre, half_width):
    return numerical_maximum(function, centre - half_width, centre + half_width)


@pytest.mark.parametrize("phase_set", [1, 2, 3, 5])
@pytest.mark.parametrize("alphas", [(1.0, 0.7), (0.7, 1.0), (1.2, 0.9)])
def test_dependent_optimum_is_a_maximum(phase_set, alphas):
    alpha1, alpha2 = alphas
    optimum = cf.four_mos_dependent_optimum(phase_set, alpha1, alpha2, V_TH)

    def ratio(v):
        return cf.four_mos_balanced(phase_set, alpha1 * v, alpha2 * v, V_TH, SUPPLY)

    # The bracket stays clear of the zero of g_ac, where |g_ac/P_diss| has a cusp.
    found = local_maximum(ratio, optimum.voltage, 0.1)
    assert optimum.voltage == pytest.approx(found, abs=1e-5)
    on = min(alpha1, alpha2) * optimum.voltage > V_TH
    assert optimum.reachable == on


def test_dependent_reachability():
    # Phase sets 1 and 2 put the weaker pair below threshold; phase set 3
    # reaches its optimum when the pair that carries g_ac has the smaller alpha.
    for alphas in [(1.0, 0.7), (0.7, 1.0), (1.2, 0.9)]:
        assert not cf.four_mos_dependent_optimum(1, *alphas, V_TH).reachable
        assert not cf.four_mos_dependent_optimum(2, *alphas, V_TH).reachable
    assert cf.four_mos_dependent_optimum(3, 1.0, 0.7, V_TH).reachable
    assert not cf.four_mos_dependent_optimum(3, 0.7, 1.0, V_TH).reachable


def test_eqn_3_14_against_eqn_3_13():
    alpha1, alpha2 = 1.0, 0.6
    optimum = cf.dependent_optimum(alpha1, alpha2, V_TH)
    found = local_maximum(lambda v: cf.dependent_gac_pdiss(v, alpha1, alpha2, V_TH, SUPPLY), optimum.voltage, 0.2)
    assert optimum.voltage == pytest.approx(found, abs=1e-5)
    assert optimum.voltage == pytest.approx(1.2425, abs=1e-4)  # (2 V_th / 1.6)(1 + sqrt(1 - 2.56 / 2.72))
    assert not optimum.reachable


def test_eqn_3_14_at_equal_alphas():
    optimum = cf.dependent_optimum(1.0, 1.0, V_TH)
    assert optimum.voltage == pytest.approx(V_TH)
    assert not optimum.reachable


def test_bias_current_optimum_against_a_sweep_of_the_current():
    alpha1, alpha2, k_diode = 1.0, 0.6, 40e-6
    optimum = cf.dependent_optimum(alpha1, alpha2, V_TH)
    current = cf.bias_current_optimum(k_diode, optimum.voltage, V_TH)

    def ratio(i_bias):
        return cf.dependent_gac_pdiss(math.sqrt(i_bias / k_diode) + V_TH, alpha1, alpha2, V_TH, SUPPLY)

    # From the zero of g_ac at V_C = 2 V_th / (alpha1 + alpha2) = 1.0 V upwards.
    found = numerical_maximum(ratio, k_diode * 0.2 ** 2 * 1.001, k_diode * 4.0)
    assert current == pytest.approx(found, rel=1e-4)
    assert current == pytest.approx(k_diode * 0.4425 ** 2, rel=1e-3)


def test_bias_current_needs_an_optimum_above_threshold():
    with pytest.raises(ValueError, match="not above V_th"):
        cf.bias_current_optimum(40e-6, V_TH, V_TH)
    assert cf.bias_current_optimum(40e-6, V_TH + 0.1, V_TH) == pytest.approx(40e-6 * 0.01)


def test_phase_set_7_is_refused():
    with pytest.raises(ValueError, match="phase set 7"):
        cf.four_mos_balanced(7, 1.2, 1.6, V_TH, SUPPLY)


def test_phase_set_ordering_of_section_3_4_1():
    # Same V_b for all groups, V_c above V_b for phase set 1.
    best = {group: cf.four_mos_optimum_value(group, V_FIXED, V_TH, SUPPLY) for group in (1, 2, 3, 5)}
    assert best[1] < best[5] < best[3] < best[2]
