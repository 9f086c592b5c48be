# Design review table

Each finding of the design review of the plan, and each case of the later reviews, has a row here with the test or run that covers it. The table is filled in as the parts are built, so a finding whose test does not exist yet says so.

## Findings of the first review

| ID | Finding | Where it is handled | Test or run | State |
|---|---|---|---|---|
| DR1 | fixed current on the pair rail breaks maximal flatness | the rail is driven by the replica MR through a folded follower to MV, and the sinks are fixed mirror currents | replica-current drift in the linrange testbench | not built yet |
| DR3 | tail bias node runs out of headroom at the lowest common mode | MT and MD are twice the pair's W/L (S_D/S_R = 16 with k = 8), so `vb` sits about 30 mV under V_CM, and the pin table of `doc/ohmic_pair.md` states the 150 mV floor | `make op` reports the lowest common mode at every corner (150 mV in the run of 2026-12-23); linrange run at that floor | operating point done, linrange not built yet |
| DR9 | wildcard pending row hides regressions | `signoff/pending` holds one row for each failing item, and the locked `ohmic_amp:*` row is replaced by them | `signoff run`, which fails a missed item that has no row | in place |

The other findings (DR2, DR4 to DR8 and DR10 to DR14) concern parts that are not built yet.

## Cases of the second review

| Case | What was claimed | What was run | Result | State |
|---|---|---|---|---|
| 1 | With MR's drain driving MV's gate directly, MR leaves saturation at ff 85 °C 1.8 V, `vtop` rises and the tail saturates | `sim/probes/plain_fvf.spice` (`make probes`): the plain follower with the pair and mirror of `ohmic_pair`, MV 20/1 µm, V_CM 0.25 V | MR's V_SD is 9.7 mV and the tail carries 0.74 of I_b,sat at ff 85 °C 1.8 V, against 184 mV and 0.37 at tt 27 °C | fixed |

Case 1 held. The replica drain now folds into an nFET common-gate stage (MC) whose drain drives MV, so MR's drain sits at about 0.45 V to 0.57 V whatever the supply, and MV's gate is free to sit one V_SG under VDD. The project row `rail_headroom` holds MR's V_SD above 100 mV and `rail_tail_share` holds the quiescent tail under 0.45 of the design I_b,sat, both at V_CM of 0.15 V and 0.4 V on the extracted cell at all 13 corners. In the schematic run of `signoff sim signoff/ohmic_amp.toml rail --schematic --corner ff_85_1v8` the replica kept 366 mV and the tail share was 0.347. The operating-point study of the amplifier must also cover ff 85 °C 1.8 V, which is noted for that work.
