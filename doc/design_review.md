# Design review table

Each finding of the Design review of the plan has a row here with the test or run that covers it. The table is filled in as the parts are built, so a finding whose test does not exist yet says so.

## Review of the plan

| ID | Finding | Where it is handled | Test or run | State |
|---|---|---|---|---|
| DR1 | fixed current on the pair rail breaks maximal flatness | the rail is driven by the replica MR through a folded follower to MV, and the sinks are fixed mirror currents | replica-current drift in the linrange testbench | not built yet |
| DR3 | tail bias node runs out of headroom at the lowest common mode | MT and MD are twice the W/L of MR (S_D/S_R = 2 with k = 1), so `vb` sits about 27 mV under V_CM, and the pin table of `doc/ohmic_pair.md` states the 150 mV floor | `make op` reports the lowest common mode at every corner (100 mV to 150 mV in the run of 2026-12-23); the row `bias_ratio` at V_CM = 0.15 V; linrange run at that floor | operating point and ratio done, linrange not built yet |
| DR9 | wildcard pending row hides regressions | `signoff/pending` holds one row for each failing item, and the locked `ohmic_amp:*` row is replaced by them | `signoff run`, which fails a missed item that has no row | in place |

The other findings of this part (DR2, DR4 to DR8 and DR10 to DR14) concern parts that are not built yet.

## Second review of the plan

| ID | Finding | Where it is handled | Test or run | State |
|---|---|---|---|---|
| DR15 | flipped follower loses the rail when hot and fast | MR's drain folds into the nFET common-gate stage MC, whose drain drives MV | project rows `rail_headroom` (MR's V_SD at least 100 mV) and `rail_tail_share` (at most 0.45) of the rail bench, on the extracted cell at all 13 corners and V_CM of 0.15 V and 0.4 V; probe `plain_fvf` shows the failure of the plain follower | fixed, 477.8 mV and 0.369 in the `signoff run` of 2026-12-23 |

The probe `sim/probes/plain_fvf.spice` (`make probes`) runs the plain follower with the pair and mirror of `ohmic_pair`, MV 20/1 µm and V_CM 0.25 V. It leaves MR 9.7 mV of V_SD at ff 85 °C 1.8 V, where the tail carries 0.74 of I_b,sat, against 184 mV and 0.37 at tt 27 °C, so the finding held. The operating-point study of the amplifier must also cover ff 85 °C 1.8 V, which is noted for that work.

## Review of the first landed cell

| ID | Finding | Where it is handled | Test or run | State |
|---|---|---|---|---|
| DR16 | self-biased loop powers up dead | start-up device MS from `vdd` to `vbn`, gated by `vbp`, which conducts only while the loop is off (at most 12.6 pA once it runs, in `make op`) | `startup` testbench and project row `startup_time` (at most 200 µs after a 10 µs supply ramp) on the extracted cell at all 13 corners; fault `no_startup`, which must fail that row; probe `startup_ramps` with 1 µs, 100 µs and 1 ms ramps; `tests/test_startup.py` checks the slew of `vtop` against I_PL/C_M | fixed, 23.4 µs to 85.3 µs in the `signoff run` of 2026-12-23, and the fault caught (990 µs at tt −40 °C 1.5 V) |
| DR17 | replica current is a difference of two small mirrors | MNF is nine 2/8 µm units and MPL subtracts one of them, so MR carries 8u with k = 1 | project rows `bias_ratio` (3.8 to 4.2 at all 13 corners) and `bias_ratio_spread` (sigma/mean at most 0.02 over 40 mismatch samples at ss −40 °C 1.5 V) of the rail bench, both at V_CM of 0.15 V and 0.4 V on the extracted cell; `tests/test_rail.py` checks the ratio against the unit counts and against `sim/op.py` | fixed, 3.924 to 4.146 and 0.0116 in the `signoff run` of 2026-12-23 |
| DR18 | flatness edge sits just above the design ratio at −40 °C | not handled; the ratio at −40 °C is now 3.92 to 4.09 on the extracted cell | the mismatch row on the linrange testbench | not built yet |
| DR19 | a three-parameter EKV fit is too coarse for the prediction at −40 °C | not handled | the prediction rows and a table-model test | not built yet |
