import math
from dataclasses import dataclass

SQRT2 = math.sqrt(2.0)

# TABLE 4.2, CALCULATED COLUMN
# Structure, phase set (None for the two-MOS pair), then V_bias and the value
# as printed. V_dd = -V_ss = 2.5 V and the fixed gate bias is 1.6 V (Table 4.1).
TABLE_4_2 = [
    ("Two-MOS unbalanced", None, [(1.0, "0.287"), (1.13, "0.301"), (1.2, "0.292"), (1.5, "0.28")]),
    ("Four-MOS balanced, phase set 1", 1, [(0.9, "0.215"), (1.0, "0.177"), (1.2, "0.1")]),
    ("Four-MOS balanced, phase set 2", 2, [(1.0, "0.294"), (1.13, "0.301"), (1.2, "0.3"), (1.5, "0.265")]),
    ("Four-MOS balanced, phase sets 3, 4, 9", 3, [(0.9, "0.246"), (1.0, "0.235"), (1.2, "0.2")]),
    ("Four-MOS balanced, phase sets 5, 6, 8", 5, [(1.0, "0.0588"), (1.6, "0.125"), (2.0, "0.115")]),
]
TABLE_4_1_FIXED = 1.6  # V
TABLE_4_1_SUPPLY = 5.0  # V
APPENDIX_C_THRESHOLD = 0.8  # V, the program's constant; Table 4.1 prints 0.84 V


def agrees_with_print(value, printed):
    """Within one unit of the last printed digit of a thesis table.

    The thesis neither rounds nor truncates consistently (0.30178 is printed
    0.301 and 0.17647 is printed 0.177), so half a unit would fail rows that
    the formulas reproduce.
    """
    decimals = len(printed.split(".")[1]) if "." in printed else 0
    return abs(value - float(printed)) <= 10.0 ** -decimals * (1.0 + 1e-9)


def table_4_2_value(phase_set, v_bias, v_th=APPENDIX_C_THRESHOLD):
    if phase_set is None:
        return two_mos_unbalanced(TABLE_4_1_FIXED, v_bias, v_th, TABLE_4_1_SUPPLY)
    return four_mos_balanced(phase_set, v_bias, TABLE_4_1_FIXED, v_th, TABLE_4_1_SUPPLY)


# TWO-INPUT-MOS, GATE-BIASED, SATURATED

def two_mos_balanced(v_gs, v_th, supply):
    """g_ac/P_diss of the balanced pair, eqn 3.7."""
    return 1.0 / ((v_gs - v_th) * supply)


def two_mos_unbalanced(v_gs1, v_gs2, v_th, supply):
    """g_ac/P_diss of the unbalanced pair, eqn 3.10."""
    x1 = v_gs1 - v_th
    x2 = v_gs2 - v_th
    return (x1 + x2) / ((x1 * x1 + x2 * x2) * supply)


def two_mos_independent_optimum(v_gs_fixed, v_th):
    """Optimum of one gate bias with the other held, eqns 3.11 and 3.12."""
    return -(v_gs_fixed - 2.0 * v_th) + SQRT2 * (v_gs_fixed - v_th)


@dataclass(frozen=True)
class Optimum:
    voltage: float
    reachable: bool  # every device of the structure above threshold there


def _divided(voltage, alpha1, alpha2, v_th):
    return Optimum(voltage, min(alpha1, alpha2) * voltage > v_th)


def dependent_optimum(alpha1, alpha2, v_th):
    """Optimum V_C when V_GS1 = alpha1 V_C and V_GS2 = alpha2 V_C, eqn 3.14.

    The stationary point always leaves the smaller of alpha1 V_C and
    alpha2 V_C at or below V_th, so it is never reachable in the square law.
    """
    centre = 2.0 * v_th / (alpha1 + alpha2)
    radicand = centre * centre - 2.0 * v_th * v_th / (alpha1 ** 2 + alpha2 ** 2)
    return _divided(centre + math.sqrt(radicand), alpha1, alpha2, v_th)


def dependent_gac_pdiss(v_c, alpha1, alpha2, v_th, supply):
    """g_ac/P_diss of the pair biased from one control voltage, eqn 3.13."""
    return two_mos_unbalanced(alpha1 * v_c, alpha2 * v_c, v_th, supply)


def bias_current_optimum(k, v_c_opt, v_th):
    """Optimum bias current of the diode that makes V_C, eqn 3.15."""
    if v_c_opt <= v_th:
        raise ValueError(f"V_C,opt = {v_c_opt} V is not above V_th = {v_th} V, so no bias current exists")
    return k * (v_c_opt - v_th) ** 2


# FOUR-INPUT-MOS, BALANCED BY PAIR
# Table 3.2 labels its rows by phasing number, so its rows "1 & 2", "3 & 4",
# "5-8, 17, 18" and "9-12, 15, 16" are phase sets 1, 2, (3, 4, 9) and (5, 6, 8).

PHASE_GROUPS = {1: "1", 2: "2", 3: "3,4,9", 4: "3,4,9", 9: "3,4,9", 5: "5,6,8", 6: "5,6,8", 8: "5,6,8"}


def _group(phase_set):
    try:
        return PHASE_GROUPS[phase_set]
    except KeyError:
        raise ValueError(f"phase set {phase_set} has no balanced form (phase set 7 needs unbalanced biases)") from None


def four_mos_gac(phase_set, v_c, v_b, v_th, k=1.0):
    """Differential transconductance, eqns 3.44 to 3.47."""
    group = _group(phase_set)
    if group == "1":
        return 2.0 * k * (v_c - v_b)
    if group == "2":
        return 2.0 * k * (v_c + v_b - 2.0 * v_th)
    if group == "3,4,9":
        return 2.0 * k * (v_b - v_th)
    return 2.0 * k * (v_c - v_th)


def four_mos_pdiss(v_c, v_b, v_th, supply, k=1.0):
    """DC power of the quad, eqn 3.48."""
    return 2.0 * k * ((v_c - v_th) ** 2 + (v_b - v_th) ** 2) * supply


def four_mos_balanced(phase_set, v_c, v_b, v_th, supply):
    """|g_ac/P_diss| of the balanced quad; the sign of g_ac carries no power information."""
    return abs(four_mos_gac(phase_set, v_c, v_b, v_th)) / four_mos_pdiss(v_c, v_b, v_th, supply)


def four_mos_independent_optimum(phase_set, v_b, v_th):
    """Optimum V_C with V_B held, Table 3.2(a), independent case.

    For phase set 1 the stationary point above V_B (eqn 3.49) is returned.
    Below V_B its |g_ac/P_diss| grows towards V_C = V_th (eqn 3.50), which is
    the supremum but not a bias point.
    """
    group = _group(phase_set)
    if group == "1":
        return Optimum(v_b + SQRT2 * (v_b - v_th), True)
    if group == "2":
        return Optimum(-(v_b - 2.0 * v_th) + SQRT2 * (v_b - v_th), True)
    if group == "3,4,9":
        return Optimum(v_th, False)
    return Optimum(v_b, True)


def four_mos_dependent_optimum(phase_set, alpha1, alpha2, v_th):
    """Optimum V_r with V_C = alpha1 V_r and V_B = alpha2 V_r, Table 3.2(a), dependent case."""
    group = _group(phase_set)
    squares = alpha1 ** 2 + alpha2 ** 2
    if group == "1":
        return _divided(math.sqrt(2.0 / squares) * v_th, alpha1, alpha2, v_th)
    if group == "2":
        return dependent_optimum(alpha1, alpha2, v_th)
    root = math.sqrt(1.0 - 2.0 * alpha1 * alpha2 / squares)
    if group == "3,4,9":
        return _divided(v_th / alpha2 * (1.0 + root), alpha1, alpha2, v_th)
    return _divided(v_th / alpha1 * (1.0 + root), alpha1, alpha2, v_th)


def four_mos_optimum_value(phase_set, v_b, v_th, supply):
    """Maximum |g_ac/P_diss| at the independent optimum, eqns 3.49 to 3.53."""
    group = _group(phase_set)
    overdrive = v_b - v_th
    if group == "1":
        return SQRT2 / ((4.0 + 2.0 * SQRT2) * overdrive * supply)
    if group == "2":
        return SQRT2 / ((4.0 - 2.0 * SQRT2) * overdrive * supply)
    if group == "3,4,9":
        return 1.0 / (overdrive * supply)
    return 1.0 / (2.0 * overdrive * supply)
