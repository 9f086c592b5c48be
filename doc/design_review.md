# Design review table

Each finding of the Design review of the plan has a row here with the test or run that covers it. The table is filled in as the parts are built, so a finding whose test does not exist yet says so.

## Review of the plan

| ID | Finding | Where it is handled | Test or run | State |
|---|---|---|---|---|
| DR1 | fixed current on the pair rail breaks maximal flatness | the rail is driven by the replica MR through a folded follower to MV, and the sinks are fixed mirror currents | linrange testbench prints the drift of MR's current over the ±0.4 V sweep; project row `replica_drift` (at most 2 %) on the extracted cell at all 13 corners and V_CM of 0.15 V and 0.4 V. `tests/test_theory.py` solves the closed form with a fixed rail current (I_t and 4·I_t beside the tail) and requires V_5% of 0.495·2U_T/κ and a ratio between 2.0 and 2.3 | met, at most 0.418 % in the `signoff run` of 2026-12-24; `probias theory` gives 0.4947·2U_T/κ and a ratio of 2.175 for the fixed rail, and 4.85 with the tail_width_x4 fault, so that fault would pass on such a rail |
| DR3 | tail bias node runs out of headroom at the lowest common mode | MT and MD are twice the W/L of MR (S_D/S_R = 2 with k = 1), so `vb` sits about 27 mV under V_CM, and the pin table of `doc/ohmic_pair.md` states the 150 mV floor | `make op` reports the lowest common mode at every corner from a grid that must be complete (100 mV to 150 mV in the run of 2026-12-24); the row `bias_ratio` at V_CM = 0.15 V; the linrange testbench runs at that floor at all 13 corners, ss −40 °C 1.5 V and ff 85 °C 1.5 V among them, as the specification's row `v5_ratio` | met, V_5% ratio 4.79 to 5.87 at 0.15 V (5.85 at ss −40 °C 1.5 V, 5.17 at ff 85 °C 1.5 V) in the `signoff run` of 2026-12-24 |
| DR7 | CACE placeholders turned into parameters | `sim/cace_deck.py` turns only placeholders with a numeric default into parameters, drops CACE's library, include, temperature, seed and data-file lines and the cells, and fails on any other CACE text; the bench prints `name = number` | `tests/test_cace_deck.py` (each drop and each refusal on cases in `tests/cases/cace/`, and the converted linrange deck); the converted deck ran first with `signoff sim` at tt 27 °C 1.8 V on the schematic | done for the linrange testbench |
| DR6 | gate slope stored as κ | `probias fit` takes U_T = 1/(∂ln I_D/∂V_S) from a 20 mV lift of the source against a fixed bulk and κ = U_T·∂ln I_D/∂V_G over the lowest decade of current, and fails on a κ outside 0 to 1 | `tests/test_fit.py`: κ and U_T recovered from a made-up exponential, U_T of the committed fits against kT/q at 27 °C and −40 °C (within 10 %), κ between 0.6 and 0.85 in every row, and κ_eff against U_T·g_m/I_D of ngspice's operating point | met |
| DR8 | prediction tolerance tighter than the ratio window | the cell holds I_b,sat/I_t within ±5 % of 4 at every corner: MNB sinks 33u against MR's 8u, and MT and MD share one unit count | project row `tail_ratio` of the linrange testbench (3.8 to 4.2 at all 13 corners and V_CM of 0.15 V and 0.4 V), which takes I_b,sat from the tail's own saturated swing and I_t from the replica, beside the sinks' row `bias_ratio` of DR17; fault `tail_units_x125` (MT at 40 units, MD at 32), which must fail `tail_ratio`; `tests/test_linrange.py` checks the tail ratio against the rail bench and against MT's current over MD's with the pair switched | ratio met, 3.828 to 4.079 in the `signoff run` of 2026-12-24, and the fault caught; 12 of 40 mismatch samples below 3.8 at ss −40 °C 1.5 V, V_CM 0.15 V (no row gates each sample); the prediction rows are not built yet |
| DR9 | wildcard pending row hides regressions | `signoff/pending` holds one row for each failing item, and the locked `ohmic_amp:*` row is replaced by them | `signoff run`, which fails a missed item that has no row | in place |
| DR10 | ratio window misquoted | `probias theory` computes the edge in closed form, 4(β − 1)/β² = 0.95, at I_b,sat/I_t = 5.152 | `tests/test_theory.py`: V_5% ratio above 3 at 5.15 and zero at 5.2, and V_5% on both sides of the edge | met |

The other findings of this part (DR2, DR4 and DR5) concern parts that are not built yet.

## Found by probe after the review

| ID | Finding | Where it is handled | Test or run | State |
|---|---|---|---|---|
| DR11 | saturated reference lifts the rail | the saturated mode lowers both inputs by 150 mV and keeps `vcm` | the linrange testbench prints `vtop` in both modes; `tests/test_linrange.py` holds them within 2 mV at tt on the schematic | met, the two modes' `vtop` within 0.01 mV at all 13 corners in the `signoff run` of 2026-12-24 |
| DR12 | sweep grid quantizes V_5% | the 95 % crossing is interpolated between the grid points around it | `tests/test_linrange.py`: a tanh on a 4 mV grid within 1 % of 2·atanh(√0.05)/a | met |
| DR13 | weak-inversion κ used in moderate inversion | the linrange testbench measures the cell as it runs, in moderate inversion; the V_L ratio is 2.33 to 2.51 rather than 3, and the saturated V_5% 22.2 mV to 25.2 mV | the fitted g_m/I_D against ngspice and the prediction rows. `tests/test_fit.py` compares κ_eff of the fitted model with U_T·g_m/I_D of ngspice's operating point of a lone device at 0.003, 0.5 and 20 nA per square (pfet_01v8 L = 2 µm at tt 27 °C and ss −40 °C, nfet_01v8 L = 1 µm at tt 27 °C), within 4 % | measured on the cell; the fit within 2.3 % of ngspice at those nine points when the tests were written; prediction not built yet |
| DR14 | class-AB bias stack at the cold low-supply corner | not handled | the operating-point study of the amplifier | not built yet |

## Second review of the plan

| ID | Finding | Where it is handled | Test or run | State |
|---|---|---|---|---|
| DR15 | flipped follower loses the rail when hot and fast | MR's drain folds into the nFET common-gate stage MC, whose drain drives MV | project rows `rail_headroom` (MR's V_SD at least 100 mV) and `rail_tail_share` (at most 0.45) of the rail bench, on the extracted cell at all 13 corners and V_CM of 0.15 V and 0.4 V; probe `plain_fvf` shows the failure of the plain follower | fixed, 477.8 mV and 0.369 in the `signoff run` of 2026-12-24; `make rc` gave the same figures on the RC extraction |

The probe `sim/probes/plain_fvf.spice` (`make probes`) runs the plain follower with the pair and mirror of `ohmic_pair`, MV 20/1 µm and V_CM 0.25 V. It leaves MR 9.7 mV of V_SD at ff 85 °C 1.8 V, where the tail carries 0.74 of I_b,sat, against 184 mV and 0.37 at tt 27 °C, so the finding held. `tests/test_probes.py` holds both ff 85 °C figures and checks them by a second simulation, lone copies of MR and MT biased at the voltages that the probe prints. The operating-point study of the amplifier must also cover ff 85 °C 1.8 V, which is noted for that work.

## Review of the first landed cell

| ID | Finding | Where it is handled | Test or run | State |
|---|---|---|---|---|
| DR16 | self-biased loop powers up dead | start-up device MS from `vdd` to `vbn`, gated by `vbp`, which conducts only while the loop is off (at most 12.6 pA once it runs, in `make op`) | `startup` testbench and project row `startup_time` (at most 200 µs after a 10 µs supply ramp) on the extracted cell at all 13 corners; fault `no_startup`, which must fail that row; probe `startup_ramps` with 1 µs, 100 µs and 1 ms ramps; `tests/test_startup.py` checks the slew of `vtop` against I_PL/C_M | fixed, 23.4 µs to 85.3 µs in the `signoff run` of 2026-12-24, and the fault caught (990 µs at tt −40 °C 1.5 V in the run of 2026-12-23) |
| DR17 | replica current is a difference of two small mirrors | MNF is nine 2/8 µm units and MPL subtracts one of them, so MR carries 8u with k = 1 | project rows `bias_ratio` (3.8 to 4.2 at all 13 corners) and `bias_ratio_spread` (sigma/mean at most 0.02 over 40 mismatch samples at ss −40 °C 1.5 V) of the rail bench, both at V_CM of 0.15 V and 0.4 V on the extracted cell; the same spread row on the tail's own ratio, `tail_ratio_spread` of the linrange testbench (see DR8); `tests/test_rail.py` checks the ratio against the unit counts and against `sim/op.py` | fixed, 3.924 to 4.146 and 0.0116 (sinks), 0.0133 (tail) in the `signoff run` of 2026-12-24 |
| DR18 | flatness edge sits just above the design ratio at −40 °C | not handled; the ratio at −40 °C is now 3.92 to 4.09 on the extracted cell, and without mismatch the ohmic mode's G_m(0)/G_m,max at −40 °C is 0.951 to 0.952 at V_CM = 0.4 V and 0.962 at 0.15 V (`signoff run` of 2026-12-24), 0.1 % to 0.2 % above the line at which V_5% collapses | the mismatch row on the linrange testbench | not built yet |
| DR19 | a three-parameter EKV fit is too coarse for the prediction at −40 °C | `probias fit` fits a five-parameter model (a slope factor that changes with the inversion charge, and mobility reduction) over 0.001 to 30 nA per square, which gave κ_eff of 0.445 against ngspice's 0.442 for pfet_01v8 20/2 µm at 0.5 nA per square at ss −40 °C 1.5 V; the device tables for `predict` are not built | the prediction rows and a table-model test | fit done; tables and prediction not built yet |
