"""Closed-form analysis of the ohmic-biased pair."""

import functools
import math

import numpy as np
import sympy as sp

from probias import ProbiasError
from probias.curves import LEVEL, transconductance, v5

x, beta, kappa, ut = sp.symbols("x beta kappa U_T", positive=True)
ibsat, it, w = sp.symbols("I_bsat I_t w", positive=True)
ratio = sp.Symbol("r", positive=True)
bump_width = sp.Symbol("w_bump", positive=True)
common_mode, differential = sp.symbols("V_CM Delta_V_in", real=True)

SWEEP_X = 8.0
SWEEP_POINTS = 16001
SERIES_ORDER = 11


# Derivation

def solve_pair(tail):
    """Return I_out of the pair from KCL at its source node.

    Each input device carries I_t·e^(±x)·w, where w = e^(-V/U_T) of the source
    node; the tail carries I_b,sat·(1 - w) in the ohmic region or I_b,sat in
    saturation.
    """
    pair = it * w * (sp.exp(x) + sp.exp(-x))
    tail_current = ibsat * (1 - w) if tail == "ohmic" else ibsat
    solutions = sp.solve(sp.Eq(tail_current, pair), w)
    if len(solutions) != 1:
        raise ProbiasError(f"KCL of the {tail} pair has {len(solutions)} solutions")
    return sp.simplify(it * solutions[0] * (sp.exp(x) - sp.exp(-x)))


def same(a, b):
    """True when two expressions are equal, compared in exponentials."""
    return sp.simplify((a - b).rewrite(sp.exp)) == 0


def output_current():
    """I_out / I_b,sat with β = I_b,sat / 2I_t."""
    return sp.sinh(x) / (beta + sp.cosh(x))


def transconductance_expression():
    """G_m = dI_out/dΔV_in, with x = κΔV_in / 2U_T."""
    return sp.simplify(ibsat * sp.diff(output_current(), x) * kappa / (2 * ut))


def series(expression, order=SERIES_ORDER):
    return sp.series(expression, x, 0, order).removeO()


def as_expression(value, what):
    try:
        converted = sp.sympify(value, strict=True)
    except sp.SympifyError:
        converted = None
    if not isinstance(converted, sp.Expr):
        raise ProbiasError(f"{what} is not an expression: {value!r}")
    return converted


def flat_root(current, symbol):
    """Return (x² coefficient of G_m/G_m(0), the one value of symbol that zeroes it)."""
    current = as_expression(current, "I_out")
    gm = sp.diff(current, x)
    gm0 = sp.simplify(gm.subs(x, 0))
    if gm0 == 0:
        raise ProbiasError(f"G_m of {current} is zero at x = 0")
    relative = sp.simplify(gm / gm0)
    coefficient = sp.factor(series(relative, 4).coeff(x, 2))
    if symbol not in coefficient.free_symbols:
        raise ProbiasError(f"the x² term of G_m of {current} is {coefficient}, with no {symbol} in it")
    roots = sp.solve(sp.Eq(coefficient, 0), symbol)
    if len(roots) != 1:
        raise ProbiasError(f"the x² term of G_m of {current} vanishes at {symbol} = {roots}, not at one value")
    return coefficient, roots[0]


def flatness_condition():
    """Return (x² coefficient of G_m/G_m(0), the I_b,sat/I_t that zeroes it)."""
    coefficient, root = flat_root(output_current(), beta)
    if root != 2:
        raise ProbiasError(f"the x² term of G_m vanishes at β = {root}, not at 2")
    return coefficient, 2 * root


def linear_range_expression():
    """V_L = I_b,sat / G_m(0), written with I_b,sat/I_t."""
    gm0 = transconductance_expression().subs(x, 0)
    value = sp.simplify((ibsat / gm0).subs(beta, ratio / 2))
    return sp.factor(value)


# Numbers

def gm_shape(xs, b):
    """G_m(x) / (κI_b,sat/2U_T) of the ohmic pair; b = 0 is the saturated tail."""
    return (1 + b * np.cosh(xs)) / (b + np.cosh(xs)) ** 2


def v5_of_shape(shape):
    """Return V_5% in units of 2U_T/κ from a G_m shape, measured on a sweep."""
    xs = np.linspace(-SWEEP_X, SWEEP_X, SWEEP_POINTS)
    return v5(list(xs), list(shape(xs)))


@functools.cache
def v5_units(bias_ratio):
    """V_5% / (2U_T/κ) for I_b,sat/I_t; 0 selects the saturated tail."""
    if bias_ratio < 0 or not math.isfinite(bias_ratio):
        raise ProbiasError(f"I_b,sat/I_t must be finite and not negative, not {bias_ratio}")
    return v5_of_shape(lambda xs: gm_shape(xs, bias_ratio / 2))


def v5_ratio(bias_ratio):
    return v5_units(bias_ratio) / v5_units(0)


def v5_exact(bias_ratio):
    """V_5% / (2U_T/κ) by the quadratic in cosh x; 0 when G_m peaks off zero by more than 5 %."""
    b = bias_ratio / 2
    peak_cosh = max(1.0, b - 2 / b) if b > 0 else 1.0
    peak = (1 + b * peak_cosh) / (b + peak_cosh) ** 2
    if 1 / (1 + b) < LEVEL * peak:
        return 0.0
    # LEVEL·peak·(b + c)² = 1 + b·c, larger root
    a2, a1, a0 = LEVEL * peak, 2 * LEVEL * peak * b - b, LEVEL * peak * b * b - 1
    c = (-a1 + math.sqrt(a1 * a1 - 4 * a2 * a0)) / (2 * a2)
    return math.acosh(c)


def flatness_edge():
    """Largest I_b,sat/I_t at which G_m(0) stays within 5 % of the peak, weak inversion."""
    # the peak is at cosh x = β - 2/β, and G_m(0)/G_m,peak = 4(β - 1)/β²
    root = (4 + math.sqrt(16 - 16 * LEVEL)) / (2 * LEVEL)
    return 2 * root


def fixed_rail_shape(xs, b, other):
    """G_m shape of the pair when a fixed current feeds the rail.

    Every branch on the rail scales by s(x), and the fixed total holds
    s·(tail + other) at its balanced value; other is the rail current beside
    the tail, over I_b,sat.
    """
    tail = np.cosh(xs) / (b + np.cosh(xs))
    scale = (1 / (1 + b) + other) / (tail + other)
    current = scale * np.sinh(xs) / (b + np.cosh(xs))
    return np.array(transconductance(list(xs), list(current)))


def fixed_rail(bias_ratio=4.0, other_over_it=5.0):
    """V_5% and its ratio with a fixed current on the rail (DR1); the replica and MD add 5·I_t."""
    b = bias_ratio / 2
    other = other_over_it / bias_ratio
    units = v5_of_shape(lambda xs: fixed_rail_shape(xs, b, other))
    return float(units), float(units / v5_units(0)), 1 - (1 / (1 + b) + other) / (1 + other)


# Document figures

def row(citation, document, recomputed, agree):
    return citation, document, recomputed, "agree" if agree else "differs"


def saturated_gm0():
    """G_m at ΔV_in = 0 of the pair with a saturated tail, from KCL."""
    return sp.diff(solve_pair("saturated"), x).subs(x, 0) * kappa / (2 * ut)


def saturated_range_row(gm0):
    """Equation 3.3 evaluated with the saturated G_m(0), against Table 3.1."""
    gm0 = as_expression(gm0, "G_m(0)")
    if gm0 == 0 or x in gm0.free_symbols:
        raise ProbiasError(f"G_m(0) must be nonzero and free of x, not {gm0}")
    vl = sp.simplify(2 * ibsat / gm0)
    if not vl.free_symbols <= {ut, kappa}:
        raise ProbiasError(f"V_L of a saturated tail must depend on U_T and κ only, not be {vl}")
    return row("Equation 3.3, V_L of a saturated tail", "2U_T/κ in Table 3.1", f"2·I_b/G_m(0) = {vl}",
               sp.simplify(vl - 2 * ut / kappa) == 0)


def split_row(v1, v2):
    """Equation 3.4 rebuilt by KCL from the V_1, V_2 and I_t of Section 3.3.2."""
    # take the exponents of I_1/I_t and I_2/I_t, with I_t = I_0·e^(κV_CM/U_T)
    voltages = (as_expression(v1, "V_1"), as_expression(v2, "V_2"))
    exponents = [sp.expand(kappa * (voltage - common_mode) / ut) for voltage in voltages]
    if sp.simplify(exponents[0] + exponents[1]) != 0 or exponents[0].free_symbols != {kappa, ut, differential}:
        raise ProbiasError(f"V_1 = {v1} and V_2 = {v2} do not split ΔV_in evenly about V_CM")

    # put the split into the ohmic pair's KCL
    rebuilt = solve_pair("ohmic").subs(x, exponents[0])
    argument = kappa * differential / (2 * ut)
    printed = ibsat * sp.sinh(argument) / (ibsat / (2 * it) + sp.cosh(argument))
    return row("Section 3.3.2, V_1,2 = V_CM ± ΔV_in", "κΔV_in/2U_T in Equation 3.4",
               f"exponent of I_1/I_t = {exponents[0]}", same(rebuilt, printed))


def bump_current():
    """I_out of Equation 3.2, with κ(V_1 - V_2)/U_T = 2x."""
    return sp.sinh(2 * x) / (1 + bump_width / 2 + sp.cosh(2 * x))


def bump_width_row(current):
    """The bump width that zeroes the x² term of G_m, against Section 3.2's w = 2."""
    _, root = flat_root(current, bump_width)
    return row("Section 3.2, bump width for maximal flatness", "w = 2", f"x² term of G_m zero at w = {root}",
               root == 2)


def document_table():
    """Return rows (citation, document value, recomputed value, verdict)."""
    rows = []

    def add(*cells):
        rows.append(row(*cells))

    saturated = solve_pair("saturated")
    add("Equation 3.1 and B.2, saturated tail", "I_b·tanh(x)",
        f"{saturated} from KCL, saturated tail", same(saturated, ibsat * sp.tanh(x)))

    ohmic = solve_pair("ohmic")
    closed = ibsat * sp.sinh(x) / (ibsat / (2 * it) + sp.cosh(x))
    add("Equation 3.4 and B.12, ohmic tail", "I_b,sat·sinh(x)/(I_b,sat/2I_t + cosh x)",
        f"{ohmic} from KCL, ohmic tail", same(ohmic, closed))

    gm = sp.diff(closed, x) * kappa / (2 * ut)
    printed = (kappa * ibsat * it * (ibsat * sp.cosh(x) + 2 * it)
               / (ut * (ibsat + 2 * it * sp.cosh(x)) ** 2))
    add("Equation 3.5 and B.13, G_m", "κI_b,satI_t(I_b,sat·cosh x + 2I_t)/(U_T(I_b,sat + 2I_t·cosh x)²)",
        "dI_out/dΔV_in", same(gm, printed))

    slope = sp.diff(printed, x) * kappa / (2 * ut)
    printed_slope = (kappa ** 2 * ibsat * it * sp.sinh(x) * (ibsat ** 2 - 2 * ibsat * it * sp.cosh(x) - 8 * it ** 2)
                     / (2 * ut ** 2 * (ibsat + 2 * it * sp.cosh(x)) ** 3))
    add("Equation B.14, dG_m/dΔV_in", "κ²I_b,satI_t·sinh x·(I_b,sat² - 2I_b,satI_t·cosh x - 8I_t²)/(2U_T²(...)³)",
        "d²I_out/dΔV_in²", same(slope, printed_slope))

    signed = sp.Symbol("q", real=True)
    roots = sorted(sp.solve(signed ** 2 - 2 * signed - 8, signed))
    add("Equation B.16c, roots of the flatness bound", "-2 and 4", " and ".join(str(r) for r in roots),
        roots == [-2, 4])

    _, flat_ratio = flatness_condition()
    add("Equation 3.7 and B.17, maximal flatness", "I_t = I_b,sat/4", f"I_b,sat/I_t = {flat_ratio}", flat_ratio == 4)
    add("Section 3.3.6, maximal flatness restated", "I_t = 4·I_b,sat", f"I_b,sat/I_t = {flat_ratio}",
        flat_ratio == sp.Rational(1, 4))

    vl = linear_range_expression()
    add("Equation B.19d, V_L", "(U_T/κ)(I_b,sat/I_t + 2)", str(vl), sp.simplify(vl - ut / kappa * (ratio + 2)) == 0)
    gm_saturated = saturated_gm0()
    vl_saturated = sp.simplify(ibsat / gm_saturated)
    rows.append(saturated_range_row(gm_saturated))
    add("Table 3.1, V_L with a saturated tail", "2U_T/κ", str(vl_saturated), vl_saturated == 2 * ut / kappa)
    vl_ohmic = vl.subs(ratio, 4)
    add("Table 3.1, V_L with an ohmic tail at I_b,sat = 4I_t", "6U_T/κ", str(vl_ohmic), vl_ohmic == 6 * ut / kappa)
    cin, ctotal = sp.symbols("C_in C_total", positive=True)
    divided = vl_ohmic.subs(kappa, kappa * cin / ctotal)
    add("Table 3.1 and Equation 3.9, V_L with capacitive division", "(C_total/C_in)·6U_T/κ", str(divided),
        sp.simplify(divided - ctotal / cin * 6 * ut / kappa) == 0)
    gain = sp.simplify(vl_ohmic / vl_saturated)
    add("Section 3.3.3, V_L gain of the ohmic tail", "three-fold", str(gain), gain == 3)

    gm_target = sp.Symbol("G_m", positive=True)
    keff = sp.Symbol("kappa_eff", positive=True)
    bias_saturated = vl_saturated * gm_target
    add("Equation 3.15a, saturated bias for a G_m", "(2U_T/κ)·G_m", str(bias_saturated),
        sp.simplify(bias_saturated - 2 * ut / kappa * gm_target) == 0)
    bias_ohmic = sp.simplify(vl_ohmic.subs(kappa, keff) * gm_target)
    add("Equation 3.15c, ohmic bias for a G_m", "(6U_T/κ_eff)·G_m", str(bias_ohmic),
        sp.simplify(bias_ohmic - 6 * ut / keff * gm_target) == 0)
    add("Equation 3.15d, I_t for a G_m", "(3U_T/2κ_eff)·G_m", str(bias_ohmic / 4),
        sp.simplify(bias_ohmic / 4 - 3 * ut / (2 * keff) * gm_target) == 0)

    rows.append(bump_width_row(bump_current()))
    rows.append(split_row(common_mode + differential, common_mode - differential))

    tanh_series = series(sp.tanh(x))
    for power, printed in ((3, "-1/3"), (5, "2/150"), (7, "-17/315"), (9, "62/2835")):
        value = tanh_series.coeff(x, power)
        add(f"Equation 3.11, x^{power} of tanh x", printed, str(value), value == sp.Rational(printed))

    flat_series = series(output_current().subs(beta, 2))
    for power, printed in ((1, "1/3"), (3, "0"), (5, "-1/540"), (7, "1/4563"), (9, "-1/77760")):
        value = flat_series.coeff(x, power)
        add(f"Equation 3.12, x^{power} of sinh x/(2 + cosh x)", printed, str(value), value == sp.Rational(printed))
    return rows


# Report

def format_table(header, rows):
    widths = [max(len(str(row[k])) for row in [header] + rows) for k in range(len(header))]
    lines = ["  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip()]
    lines.append("  ".join("-" * width for width in widths))
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join(lines)


def report():
    """Return the printed analysis."""
    lines = ["# Ohmic-biased pair, closed forms", ""]
    lines.append(f"I_out/I_b,sat = {output_current()},  x = κΔV_in/2U_T, β = I_b,sat/2I_t")
    lines.append(f"G_m = {transconductance_expression()}")
    coefficient, flat_ratio = flatness_condition()
    lines.append(f"x² term of G_m/G_m(0): {coefficient}  ->  zero at β = 2, I_b,sat/I_t = {flat_ratio}")
    lines.append("")
    general = series(output_current(), 6)
    terms = " + ".join(f"({sp.factor(general.coeff(x, power))})·x^{power}" for power in (1, 3, 5))
    lines.append(f"I_out/I_b,sat, any β: {terms} + O(x^7)")
    lines.append(f"I_out/I_b,sat, β = 2: {series(output_current().subs(beta, 2))} + O(x^11)")
    cubic = sp.factor(general.coeff(x, 3))
    lines.append(f"x³ coefficient: {cubic}, at β = 2: {cubic.subs(beta, 2)}")
    lines.append("")
    lines.append(f"V_L = I_b,sat/G_m(0) = {linear_range_expression()},  r = I_b,sat/I_t")
    lines.append(f"V_L at r = 4 over V_L of a saturated tail: {sp.simplify(linear_range_expression().subs(ratio, 4) / (2 * ut / kappa))}")
    lines.append("")

    rows = []
    for value in (0.0, 3.0, 4.0, 5.0, 5.15, 5.2):
        units = v5_units(value)
        label = "saturated" if value == 0 else f"{value:g}"
        rows.append((label, f"{units:.4f}", f"{v5_exact(value):.4f}", f"{units / v5_units(0):.3f}"))
    lines.append("V_5% in units of 2U_T/κ (sweep, with the 95 % crossing interpolated; exact quadratic in cosh x)")
    lines.append(format_table(("I_b,sat/I_t", "sweep", "exact", "ratio to saturated"), rows))
    lines.append(f"saturated, closed form atanh(√0.05) = {math.atanh(math.sqrt(1 - LEVEL)):.4f}")
    lines.append(f"flatness edge: G_m(0) falls 5 % below the peak above I_b,sat/I_t = {flatness_edge():.4f}")
    units, rail_ratio, drop = fixed_rail()
    lines.append(f"fixed rail current (I_t + 4I_t beside the tail): V_5% = {units:.4f}·2U_T/κ, ratio {rail_ratio:.3f}, "
                 f"I_t falls by {100 * drop:.1f} % at full switching")
    lines.append("")
    lines.append("# Figures of the thesis")
    lines.append("Analog Signal Processing Elements for Energy-Constrained Platforms, Chapter 3 and Appendix B")
    lines.append(format_table(("where", "document", "recomputed", "verdict"), document_table()))
    return "\n".join(lines)
