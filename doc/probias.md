# probias, the sizing tool

`probias` is the Python package that carries the analysis of the ohmic-biased pair and fits the kit's transistors for it. You run it from the repository's root as `python -m probias COMMAND`, with numpy, scipy and sympy from `requirements.txt` and ngspice on the path. Two commands are built so far.

| Command | Reads | Writes |
|---|---|---|
| `theory` | nothing | the closed forms, V_5% of both tail modes, the flatness edge, the fixed-rail case and the table of thesis figures, on standard output |
| `fit` | `$PDK_ROOT/$PDK/libs.tech/combined/sky130.lib.spice`, the corners of `signoff/ohmic_amp.limits.toml` and the cell schematics under `xschem/` | `data/fits.csv`, and one run folder for each sweep under `build/fit/` |

`gmid`, `size`, `emit` and `predict` are not built yet, and `signoff/pending` lists them.

## theory

The pair's output current is I_out = I_b,sat·sinh(x)/(β + cosh x), with x = κΔV_in/2U_T, β = I_b,sat/2I_t and ΔV_in = V(inp) − V(inn). `theory` solves KCL at the pair's source node with sympy, once with the tail in the ohmic region and once saturated, and gets this form and I_b,sat·tanh(x) back. It then differentiates for G_m, expands G_m/G_m(0) in x and finds its x² coefficient (β − 2)/(2(β + 1)), which vanishes only at β = 2, that is I_b,sat/I_t = 4. At that ratio the x³ term of I_out, (β − 2)/(6(β + 1)²), cancels too. V_L = I_b,sat/G_m(0) comes out as (U_T/κ)(I_b,sat/I_t + 2), three times the 2U_T/κ of a saturated tail at the design ratio.

V_5% is measured as the linrange testbench measures it (Section 3.3.1 of the thesis): the largest G_m over a ±8 sweep of x is the reference, the 95 % crossing is interpolated on each side, and the lesser side counts. The curve is the closed form on 16001 points. The exact value from the quadratic in cosh x is printed beside it, and the two agree to four digits.

| I_b,sat/I_t | V_5% (2U_T/κ) | Ratio to the saturated tail |
|---|---|---|
| saturated | 0.2274 | 1 |
| 3 | 0.6960 | 3.06 |
| 4 | 1.2346 | 5.43 |
| 5 | 1.7302 | 7.61 |
| 5.15 | 1.7830 | 7.84 |
| 5.2 | 0 | 0 |

Above I_b,sat/I_t = 4, G_m peaks at cosh x = β − 2/β, and G_m(0)/G_m,peak = 4(β − 1)/β². That ratio reaches 0.95 at I_b,sat/I_t = 5.152, so V_5% collapses to zero above it (Design review of the plan, DR10). This edge holds in weak inversion only, and the pair in this kit is in moderate inversion (DR18).

With a fixed current feeding the rail in place of the follower, every branch on the rail scales as the tail current rises. `theory` models the replica's I_t and MD's 4·I_t beside the tail, and gets I_t falling by 29.6 % at full switching, V_5% of 0.4947·2U_T/κ and a ratio of 2.175 to the saturated tail (DR1). With the tail width fault on such a rail (I_b,sat/I_t = 16) the ratio would be 4.85, so the fault would not be caught there.

### Figures of the thesis

The last part of the output compares each figure of "Analog Signal Processing Elements for Energy-Constrained Platforms" that the tool uses (Chapter 3, Table 3.1 and Appendix B) with its recomputed value. The document column gives the figure as printed, and the tool never uses it. In the run of 2026-12-24, 22 figures agree and 5 differ.

| Where | Printed | Recomputed |
|---|---|---|
| Equation 3.3, V_L | 2U_T/κ for a saturated tail in Table 3.1, that is I_b/G_m(0) as in Equation B.18 | 2·I_bias/G_m(0) of Equation 3.3 with G_m(0) of the saturated pair, 4U_T/κ |
| Section 3.3.2, inputs | κΔV_in/2U_T in Equation 3.4, as Equation B.9 splits V_CM ± ΔV_in/2 | κΔV_in/U_T for I_1/I_t from V_1,2 = V_CM ± ΔV_in and I_t = I_0·e^(κV_CM/U_T) |
| Section 3.3.6, maximal flatness | I_t = 4·I_b,sat | I_b,sat/I_t = 4, as in Equation 3.7 |
| Equation 3.11, x⁵ of tanh x | 2/150 | 2/15 |
| Equation 3.12, x⁷ of sinh x/(2 + cosh x) | 1/4563 | 1/4536 |

The reference is a text conversion of the thesis, so the last one may be a conversion error rather than the thesis's own.

## fit

`fit` sweeps each device and length that the cell schematics use, at each of the specification's 13 corners, and fits it. A schematic with a new length adds its rows the next time you run `fit`, and `make test` fails until `data/fits.csv` covers every device of the schematics at every corner.

| Device | L (µm) | W (µm) | Used for |
|---|---|---|---|
| pfet_01v8 | 2 | 20 | pair, tail, replica, MD |
| pfet_01v8 | 0.25 | 20 | rail driver MV |
| pfet_01v8 | 8 | 2 | fold mirrors |
| nfet_01v8 | 1 | 8 | MC, MB, MX, MK |
| nfet_01v8 | 4 | 1 | start-up device MS |
| nfet_01v8 | 8 | 2 | reference mirrors |

Each sweep is one ngspice run in its own folder under `build/fit/`, with one thread. The bulk and the source sit at 0 V (pFET voltages are mirrored), the drain at VDD/2, and the gate steps from −0.6 V to VDD in 2 mV. The sweep is run twice, the second time with the source lifted by 20 mV against the fixed bulk. The current is read at the source, so the drain junction's leakage does not enter. Enough parallel copies are placed to reach 100 squares, which keeps the weak-inversion currents above the solver's floor. A pool runs as many sweeps at once as the machine has cores (`--jobs` sets it), and each finished run prints a progress line.

From each sweep the tool takes these figures.

| Column | Meaning |
|---|---|
| `ut_mv` | U_T = 1/(∂ln I_D/∂V_S), the median over the lowest decade of current |
| `kappa` | κ = U_T·∂ln I_D/∂V_G over the same decade, bulk-referenced |
| `i0_na` | I_0 per square, the intercept of that line at V_G = 0 |
| `weak_na` | top of that decade, per square |
| `n`, `alpha`, `vt0`, `ispec_na`, `theta` | the EKV model below |
| `band_low_na`, `band_high_na` | densities per square over which the model was fitted |
| `gmid_error_pct`, `current_error_pct` | largest error of the model's g_m/I_D and current over that band |

The model is EKV in saturation with two additions. With v = (V_G − V_T0)/(n·U_T) and q = ln(1 + e^(v/2)), the slope factor changes with the inversion charge as v·e^(−α·q), and the charge term is divided by (1 + θ·q). I_spec is the weak-inversion current at V_G = V_T0. Every fit of the run below took θ below zero (−0.21 to −0.003), which steepens the current rather than reducing it, and puts a pole of the model above the band. The fit is refused unless the model still rises 50 mV above the band's top. With θ held at zero or above, the pFET fits missed g_m/I_D by up to 24 % at −40 °C. The model is fitted to ln I_D and to g_m/I_D from 0.001 to 30 nA per square. `probias.fit.kappa_eff` gives κ_eff = U_T·g_m/I_D at any density in that band and refuses one outside it. A plain three-parameter EKV missed κ_eff by 14 % at −40 °C (DR19), and in this kit's pFET g_m/I_D flattens between 10 and 100 nA per square, which no EKV form follows. The band therefore stops at 30 nA per square.

Note that U_T from the source slope holds the body effect, so it is not kT/q. κ and U_T/κ are what the pair's equations need, and U_T/κ is exactly the inverse gate slope.

In the `python -m probias fit` run of 2026-12-24 (78 sweeps, 34 s on 8 cores) the fits gave these ranges over the 13 corners.

| Device | L (µm) | U_T against kT/q | κ | Largest g_m/I_D error | Largest current error |
|---|---|---|---|---|---|
| nfet_01v8 | 1 | +2.6 % to +6.8 % | 0.725 to 0.754 | 4.5 % | 2.9 % |
| nfet_01v8 | 4 | +4.9 % to +9.3 % | 0.721 to 0.750 | 4.5 % | 2.9 % |
| nfet_01v8 | 8 | +3.5 % to +8.1 % | 0.722 to 0.753 | 4.5 % | 2.9 % |
| pfet_01v8 | 0.25 | −4.4 % to +2.2 % | 0.722 to 0.767 | 4.8 % | 2.8 % |
| pfet_01v8 | 2 | −6.8 % to −3.5 % | 0.753 to 0.776 | 4.5 % | 1.8 % |
| pfet_01v8 | 8 | −4.5 % to −0.5 % | 0.749 to 0.776 | 5.1 % | 1.6 % |

κ and U_T depend only on temperature here, because the kit's process corners move the threshold, which enters I_0 and V_T0.

### Failures

`fit` stops with an error that names the device, length and corner when ngspice fails, prints an error line or is missing, when the sweep file is missing, garbled, short or over the wrong gate range, when the device conducts at the lowest gate voltage, when no current lies in weak inversion (below 0.01 nA per square), when U_T is more than 15 % off kT/q, when κ falls outside 0 to 1, when the model misses g_m/I_D by more than 8 % or the current by more than 10 % over the band, or when it does not rise 50 mV above the band. A kit that is not on the machine (`PDK=nokit`), a corner without a numeric temperature and supply, a corner listed twice, and a FET symbol or model in the schematics other than nfet_01v8 and pfet_01v8 fail before any run. The file is written only when every sweep has been fitted, through a temporary file, so a failed run leaves the previous `data/fits.csv` as it was.

## Checks

`make test` runs these checks of the tool.

| Check | Test | Tolerance |
|---|---|---|
| KCL of both tail modes gives the printed I_out | `tests/test_theory.py` | exact |
| V_5% of the saturated pair against 2·atanh(√0.05)·U_T/κ | `tests/test_theory.py` | 0.01 % |
| V_5% on the sweep against the exact quadratic, I_b,sat/I_t from 0 to 5.15 | `tests/test_theory.py` | 0.01 % |
| DR10: ratio above 3 at 5.15, zero at 5.2 | `tests/test_theory.py` | |
| DR1: fixed rail gives 0.495·2U_T/κ and a ratio of 2.0 to 2.3 | `tests/test_theory.py` | |
| the five figures of the thesis that differ, and no others | `tests/test_theory.py` | |
| fitted U_T against kT/q at 27 °C and −40 °C, pfet_01v8 L = 2 µm and nfet_01v8 L = 1 µm | `tests/test_fit.py` | 10 % |
| fitted U_T against kT/q in every row of `data/fits.csv` | `tests/test_fit.py` | 12 % |
| κ_eff of the model against U_T·g_m/I_D of ngspice's operating point at 0.003, 0.5 and 20 nA per square, at three device and corner pairs | `tests/test_fit.py` | 4 % |
| the weak-inversion line I_0·e^(κV_G/U_T) against the current of ngspice's operating point inside the fitted decade, pfet_01v8 L = 2 µm at ss −40 °C 1.5 V and nfet_01v8 L = 1 µm at tt 27 °C | `tests/test_fit.py` | 5 % |
| the committed sweep in `tests/cases/fit/` gives the committed row | `tests/test_fit.py` | 0.01 % |
| U_T and κ recovered from a made-up exponential, and each failure above | `tests/test_fit.py` | |
