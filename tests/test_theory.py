"""Closed forms of the ohmic-biased pair and the thesis figures."""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import sympy as sp

from probias import ProbiasError, theory

ROOT = Path(__file__).resolve().parent.parent
SATURATED_UNITS = math.atanh(math.sqrt(0.05))


# derivation

def test_kcl_gives_the_printed_output_currents():
    print("theory: KCL of both tail modes")
    ohmic = theory.solve_pair("ohmic")
    assert theory.same(ohmic, theory.ibsat * theory.output_current().subs(theory.beta, theory.ibsat / (2 * theory.it)))
    assert theory.same(theory.solve_pair("saturated"), theory.ibsat * sp.tanh(theory.x))


def test_flatness_at_a_ratio_of_four():
    coefficient, ratio = theory.flatness_condition()
    assert ratio == 4
    assert coefficient.subs(theory.beta, 2) == 0
    assert coefficient.subs(theory.beta, 2.2) > 0 > coefficient.subs(theory.beta, 1.8)


def test_cubic_term_cancels_only_at_beta_two():
    cubic = theory.series(theory.output_current(), 4).coeff(theory.x, 3)
    assert cubic.subs(theory.beta, 2) == 0
    assert cubic.subs(theory.beta, 1) != 0


def test_linear_range_is_three_times_the_saturated():
    vl = theory.linear_range_expression()
    assert sp.simplify(vl - theory.ut / theory.kappa * (theory.ratio + 2)) == 0
    assert sp.simplify(vl.subs(theory.ratio, 4) / (2 * theory.ut / theory.kappa)) == 3


# V_5%

def test_saturated_v5_against_the_closed_form():
    print("theory: V_5% of the saturated pair against 2·atanh(√0.05)·U_T/κ")
    ut, kappa = 0.02585, 0.70
    swept = theory.v5_units(0) * 2 * ut / kappa
    assert swept == pytest.approx(2 * SATURATED_UNITS * ut / kappa, rel=1e-4)


@pytest.mark.parametrize("ratio", [0.0, 2.0, 3.0, 4.0, 4.8, 5.15])
def test_sweep_matches_the_exact_quadratic(ratio):
    assert theory.v5_units(ratio) == pytest.approx(theory.v5_exact(ratio), rel=1e-4)


def test_design_point_v5():
    assert theory.v5_units(4) == pytest.approx(1.2346, abs=2e-4)
    assert theory.v5_ratio(4) == pytest.approx(5.43, abs=0.01)


def test_dr10_window_edge():
    print("theory: DR10, ratio above 3 at 5.15 and collapsed at 5.2")
    assert theory.v5_ratio(5.15) > 3
    assert theory.v5_ratio(5.2) == 0
    edge = theory.flatness_edge()
    assert 5.15 < edge < 5.16
    assert theory.v5_units(edge - 0.002) > 1.7
    assert theory.v5_units(edge + 0.002) == 0


def test_lower_end_of_the_window():
    assert theory.v5_ratio(3.0) > 3 > theory.v5_ratio(2.9)


def test_dr1_fixed_rail_ratio():
    print("theory: DR1, fixed rail current")
    units, ratio, drop = theory.fixed_rail()
    assert units == pytest.approx(0.495, abs=1e-3)
    assert 2.0 < ratio < 2.3
    assert drop == pytest.approx(0.30, abs=0.01)


def test_dr1_fault_would_pass_on_a_fixed_rail():
    # the tail width fault gives beta = 8 with MD unchanged, so the rail beside the tail is 5/16 of I_b,sat
    units, ratio, _ = theory.fixed_rail(bias_ratio=16.0, other_over_it=5.0)
    assert ratio > 3


@pytest.mark.parametrize("bad", [-1.0, float("nan"), float("inf")])
def test_bad_ratio_fails(bad):
    with pytest.raises(ProbiasError):
        theory.v5_units(bad)


# document table

def test_document_table_flags_the_known_errors():
    print("theory: document table")
    verdicts = {row[0]: row[3] for row in theory.document_table()}
    differs = {name for name, verdict in verdicts.items() if verdict == "differs"}
    assert differs == {
        "Equation 3.3, V_L of a saturated tail",
        "Equation 3.11, x^5 of tanh x",
        "Equation 3.12, x^7 of sinh x/(2 + cosh x)",
        "Section 3.3.6, maximal flatness restated",
        "Section 3.3.2, V_1,2 = V_CM ± ΔV_in",
    }
    assert verdicts["Table 3.1, V_L with an ohmic tail at I_b,sat = 4I_t"] == "agree"
    assert verdicts["Equation 3.5 and B.13, G_m"] == "agree"


def test_document_values_are_printed_not_recomputed():
    rows = {row[0]: row for row in theory.document_table()}
    assert rows["Equation 3.11, x^5 of tanh x"][1:3] == ("2/150", "2/15")
    assert rows["Equation 3.12, x^7 of sinh x/(2 + cosh x)"][1:3] == ("1/4563", "1/4536")


def test_command_prints_the_table():
    print("theory: python -m probias theory")
    result = subprocess.run([sys.executable, "-m", "probias", "theory"], cwd=ROOT, capture_output=True, text=True,
                            timeout=120)
    assert result.returncode == 0, result.stderr
    assert "Figures of the thesis" in result.stdout
    assert result.stdout.count("differs") == 5
    assert "5.1520" in result.stdout


# rows that rest on a derivation

def test_equation_3_3_with_the_saturated_gm_differs():
    print("theory: Equation 3.3 with G_m(0) of the saturated tail")
    citation, document, recomputed, verdict = theory.saturated_range_row(theory.saturated_gm0())
    assert citation == "Equation 3.3, V_L of a saturated tail"
    assert document.startswith("2U_T/κ")
    assert recomputed.endswith("4*U_T/kappa")
    assert verdict == "differs"


def test_equation_3_3_agrees_with_a_doubled_gm():
    assert theory.saturated_range_row(2 * theory.saturated_gm0())[3] == "agree"


@pytest.mark.parametrize("gm0", [
    None,
    "garbled",
    0,
    theory.kappa * theory.ibsat * sp.cosh(theory.x) / (2 * theory.ut),
    theory.kappa / theory.ut,
])
def test_equation_3_3_rejects_a_bad_gm(gm0):
    with pytest.raises(ProbiasError):
        theory.saturated_range_row(gm0)


def test_section_3_3_2_split_differs():
    print("theory: Section 3.3.2 inputs through KCL of the ohmic pair")
    common, difference = theory.common_mode, theory.differential
    citation, document, recomputed, verdict = theory.split_row(common + difference, common - difference)
    assert citation == "Section 3.3.2, V_1,2 = V_CM ± ΔV_in"
    assert "Delta_V_in*kappa/U_T" in recomputed
    assert verdict == "differs"


def test_section_3_3_2_agrees_with_a_half_split():
    common, half = theory.common_mode, theory.differential / 2
    assert theory.split_row(common + half, common - half)[3] == "agree"


@pytest.mark.parametrize("case", ["one_sided", "no_difference", "no_common_mode", "missing", "garbled"])
def test_section_3_3_2_rejects_a_bad_split(case):
    common, difference = theory.common_mode, theory.differential
    v1, v2 = {
        "one_sided": (common + difference, common),
        "no_difference": (common, common),
        "no_common_mode": (difference, -difference),
        "missing": (None, common - difference),
        "garbled": ("V_CM + Delta_V_in", common - difference),
    }[case]
    with pytest.raises(ProbiasError):
        theory.split_row(v1, v2)


def test_section_3_2_bump_width_agrees():
    print("theory: Section 3.2, flat G_m of Equation 3.2")
    citation, document, recomputed, verdict = theory.bump_width_row(theory.bump_current())
    assert citation == "Section 3.2, bump width for maximal flatness"
    assert document == "w = 2"
    assert recomputed.endswith("w = 2")
    assert verdict == "agree"


def test_section_3_2_differs_with_another_root():
    x, width = theory.x, theory.bump_width
    assert theory.bump_width_row(sp.sinh(2 * x) / (1 + width + sp.cosh(2 * x)))[3] == "differs"


def test_section_3_2_root_does_not_depend_on_the_argument_scale():
    x, width = theory.x, theory.bump_width
    assert theory.bump_width_row(sp.sinh(x) / (1 + width / 2 + sp.cosh(x)))[3] == "agree"


@pytest.mark.parametrize("case", ["no_x2_term", "no_width", "two_roots", "no_gm_at_zero", "missing"])
def test_section_3_2_rejects_a_bad_current(case):
    x, width = theory.x, theory.bump_width
    current = {
        "no_x2_term": width * x,
        "no_width": sp.tanh(x),
        "two_roots": sp.sinh(x) / (width ** 2 - 3 * width + 4 + sp.cosh(x)),
        "no_gm_at_zero": width * x ** 3,
        "missing": None,
    }[case]
    with pytest.raises(ProbiasError):
        theory.bump_width_row(current)


# the measured V_5% of a sampled curve

def asymmetric_curve(narrow_side):
    x = np.linspace(-0.2, 0.2, 401)
    width = np.where(x > 0, 0.05, 0.08) if narrow_side == "positive" else np.where(x > 0, 0.08, 0.05)
    return list(x), list(1 / np.cosh(x / width) ** 2)


@pytest.mark.parametrize("side", ["positive", "negative"])
def test_v5_takes_the_lesser_side(side):
    from probias import curves
    x, gm = asymmetric_curve(side)
    assert curves.v5(x, gm) == pytest.approx(0.05 * SATURATED_UNITS, rel=2e-3)


def test_v5_of_a_curve_that_peaks_off_zero_is_zero():
    from probias import curves
    x = list(np.linspace(-4, 4, 801))
    assert curves.v5(x, list(theory.gm_shape(np.array(x), 2.7))) == 0.0


@pytest.mark.parametrize("case", ["short", "no_zero", "falling", "flat", "negative", "nan_right", "nan_left"])
def test_v5_of_a_bad_curve_fails(case):
    from probias import curves
    x = list(np.linspace(-0.2, 0.2, 401))
    gm = list(1 / np.cosh(np.array(x) / 0.05) ** 2)
    if case == "short":
        x, gm = x[:2], gm[:2]
    elif case == "no_zero":
        x = [value + 0.0005 for value in x]
    elif case == "falling":
        x = x[::-1]
    elif case == "flat":
        gm = [1.0] * len(x)
    elif case == "negative":
        gm = [-value for value in gm]
    elif case == "nan_right":
        gm[201] = float("nan")
    elif case == "nan_left":
        gm[199] = float("nan")
    with pytest.raises(ProbiasError):
        curves.v5(x, gm)
    if case == "short":
        with pytest.raises(ProbiasError):
            curves.transconductance(x, gm)
