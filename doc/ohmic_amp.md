# ohmic_amp

`ohmic_amp` is a two-stage rail-to-rail amplifier for microwatt sensor and audio front ends. Its input stage is the ohmic-biased pFET pair `ohmic_pair`. The weak-inversion closed form gives that pair three times the V_L of a pair with a saturated tail. On the extracted pair the ratio is 2.3 to 2.6 for V_L and 4.6 to 5.8 for V_5% (`signoff run` of 2026-12-24, user guide of `ohmic_pair`, Results). The pair's drains fold into a cascoded summing stage, which also holds a Monticelli class-AB control and drives the gates of a common-source pFET and nFET output pair. One Miller capacitor returns from `out` into the source of the output branch's nFET cascode. Every bias is mirrored from the current at `ibias`.

You do not draw this cell by hand. `python -m probias size` sizes it into `design/ohmic_amp.json`, and `python -m probias emit` draws `xschem/ohmic_amp.sch` and its symbol from that file (see the user guide of `probias`). `make` runs both. The cell has no layout yet, so `signoff` holds only its schematic to the specification, and every binding row of the amplifier stands in `signoff/pending`.

## Ports

| Pin | Direction | Function |
|---|---|---|
| vdd | supply | 1.5 V to 1.8 V |
| vss | supply | ground |
| inp | input | non-inverting input, also the replica gate `vcm` of the pair |
| inn | input | inverting input |
| out | output | rail-to-rail output |
| ibias | input | 200 nA into the cell, sunk by an nFET diode to `vss`; counted in the quiescent current |

The input common mode must stay between 0.15 V and 0.4 V, the range of `ohmic_pair`. Inside the block `vcm` is tied to `inp`, so the pair's I_b,sat/I_t moves by less than 2 % while the differential input stays under a millivolt, as in every closed-loop use (Design review of the plan, DR2). A large open-loop input moves the ratio out of its window, so the V_5% of the pair is a figure of `ohmic_pair` with `vcm` at the true common mode, not of this block.

## How it works

The pair's drain `outp` (the device whose gate is `inp`) folds into `foldp`, the source of the output branch's nFET cascode MNCR, and `outn` into `foldn`, the source of MNCL. The fold sinks MNSL and MNSR each carry 300 nA. The top pFET sources MPSL and MPSR share the gate `mir`, the drain of the left pFET cascode MPCL, so the left branch is the input of a low-voltage cascode mirror. The right branch subtracts its current from the mirrored one at the output gates, which turns the pair's differential current into a single-ended one. A rise of `inp` takes current out of `foldp`, so MNCR carries more, both output gates fall and `out` rises.

Between the output gates `pgate` and `ngate` sit the two class-AB control devices, MPAB (pFET, in its own well, gate `vbcp`) and MNAB (nFET, gate `vbcn`). Each closes a translinear loop with its output device: V_SG(MPO) + V_SG(MPAB) equals the drop over the stack MPB5 and MPB4, and V_GS(MNO) + V_GS(MNAB) equals that over MNB5 and MNB4. With each stack device at the density of the device it copies, each output device carries 15 times the stack's 100 nA at rest. In the left branch MNFL, on the ground-referenced cascode bias `vbnc`, holds MNCL's drain `left` between the fold node and `mir`. Without it `left` would follow `mir`, and with it the supply, and the left cascode's drain would carry the supply into `foldn`.

C_c is the one Miller capacitor, from `out` into `foldp`. It returns into the ground-referenced source of the nFET cascode, so that the supply does not reach the output through it and each output gate carries only its own devices (DR22, DR25).

## Sizing

`python -m probias size` reads the specification's limits (`signoff/ohmic_amp.limits.toml`), the device fits (`data/fits.csv`) and the gm/ID tables (`build/gmid/`), and writes every size with its reason. The figures below are those of `design/ohmic_amp.json` as committed, from the `make` run of 2026-12-25.

| Step | Rule | Result |
|---|---|---|
| Pair current | I_t = 2·iref with iref 37.5 nA, which keeps the pair at 0.23 nA per square (DR18) | 75 nA |
| G_m1 at the hot corners | (2/3)·κ·I_t/U_T with the lowest fitted κ of the pair's pFET at 85 °C and U_T = kT/q at 85 °C (DR4) | κ 0.753 at ff 85 °C 1.5 V, 1219 nS |
| C_c | G_m1/(2π·130 kHz), 30 % above the specification's 100 kHz, at the highest capacitance of the 13 corners (2.23 fF/µm² at ss) | 25.6 × 25.6 µm, 1.490 pF at ss and 1.326 pF at tt; 130.3 kHz |
| Fold sinks | I_b,sat of 300 nA, so that a fully switched pair still reaches its cascode, in 100 nA bias units at L = 20 µm and gm/ID of 16 /V, wide for less mismatch (DR21) | 300 nA each |
| Top sources | fold current less the pair's quiescent drain current, gm/ID of 15 /V at L = 12 µm: long and wide for less mismatch, small enough for the mirror pole, and low enough in V_SG for the left branch at −40 °C 1.5 V (DR21) | 250 nA each |
| Cascodes | gm/ID of 20 /V (nFET) and 16 /V (pFET) at L = 1 µm, for a small V_DS,sat | |
| Cascode biases | the fold nodes 80 mV above the sinks' V_DS,sat, the top sources 80 mV above theirs | fold nodes near 208 mV at tt |
| Left branch | MNFL puts `left` halfway between the fold node and `mir` at ss −40 °C 1.5 V, with 45 mV of body effect on MNCL and MNFL, each source about 0.2 V above ground | `left` near 218 mV there |
| Output stage | 1.5 µA at rest; the pFET side at the density at which two pFET V_SG fit under 1.8 V at ss −40 °C with the stack's sink saturated, the nFET side at 30 nA/µm | 5.35 nA/µm, pFET 281 µm at L = 0.25 µm, nFET 50 µm at L = 0.5 µm |
| Output pole | g_m of both output devices at 85 °C into 10 pF | 954 kHz, 7.3 times the sized UGB |
| W_min (DR5, DR27) | the width that carries (VDD/2 − 150 mV)/20 kΩ, 30 µA, with 150 mV across the device at ss −40 °C 1.5 V, its gate where the summing stage drives it there: `pgate` 0.02 V from ground and `ngate` 0.075 V from VDD, from the operating-point study below; ngspice sizes it on a lone device | pFET 2.07 µm, nFET 0.609 µm |
| Margin over W_min | the same at the weakest of the 13 corners, ranked by the tables and sized by ngspice at the two weakest; each output at least 1.5 times it | pFET 2.07 µm (ss −40 °C 1.5 V), nFET 0.916 µm (ss 85 °C 1.5 V) |

The output widths come from the quiescent current and the class-AB headroom, not from the swing, so the pFET output is 136 times its W_min and the nFET output 82 times. The fault `narrow_output` sets the pFET output to W_min/2.

### Devices

The widths are those of one unit, and the count is the number of parallel units (`mult`). `make test` holds this table to the design file.

| Device | Type | W (µm) | L (µm) | Units | Role |
|---|---|---|---|---|---|
| MNB0 | nfet_01v8 | 1.9 | 20 | 2 | `ibias` diode, two bias units of 100 nA |
| MNSL, MNSR | nfet_01v8 | 1.9 | 20 | 3 | fold sinks, 300 nA each |
| MNCL, MNCR | nfet_01v8 | 0.65 | 1 | 1 | nFET cascodes |
| MPSL, MPSR | pfet_01v8 | 11.75 | 12 | 1 | top sources, 250 nA each |
| MPCL, MPCR | pfet_01v8 | 1.45 | 1 | 1 | pFET cascodes |
| MNFL | nfet_01v8 | 7.8 | 0.5 | 1 | holds `left` between the fold node and `mir` |
| MPAB | pfet_01v8 | 23.4 | 0.25 | 1 | class-AB control, pFET side, own well |
| MNAB | nfet_01v8 | 4.2 | 0.5 | 1 | class-AB control, nFET side |
| MPO | pfet_01v8 | 10.05 | 0.25 | 28 | pFET output |
| MNO | nfet_01v8 | 5 | 0.5 | 10 | nFET output |
| MNB1 | nfet_01v8 | 1.9 | 20 | 1 | feeds the pFET bias diode |
| MPB0 | pfet_01v8 | 2 | 12 | 8 | pFET bias diode, 12.5 nA a unit |
| MPI | pfet_01v8 | 2 | 12 | 3 | 37.5 nA into the pair's `iref` |
| MPB1 | pfet_01v8 | 2 | 12 | 14 | 175 nA into the nFET cascode bias |
| MNB2 | nfet_01v8 | 0.45 | 20 | 1 | nFET cascode bias diode |
| MNB3 | nfet_01v8 | 1.9 | 20 | 1 | feeds the pFET cascode bias |
| MPB2 | pfet_01v8 | 1 | 12 | 1 | pFET cascode bias diode |
| MPB3 | pfet_01v8 | 2 | 12 | 8 | feeds the nFET class-AB stack |
| MNB4 | nfet_01v8 | 3.35 | 0.5 | 1 | copy of MNAB in the nFET stack |
| MNB5 | nfet_01v8 | 3.35 | 0.5 | 1 | copy of MNO in the nFET stack |
| MNB6 | nfet_01v8 | 1.9 | 20 | 1 | sink of the pFET class-AB stack |
| MPB4 | pfet_01v8 | 18.7 | 0.25 | 1 | copy of MPAB in the pFET stack, own well |
| MPB5 | pfet_01v8 | 18.7 | 0.25 | 1 | copy of MPO in the pFET stack |
| CC | cap_mim_m3_1 | 25.6 | 25.6 | 1 | C_c, top plate on `foldp` |

## Class-AB headroom

The pFET side of the control closes its loop through two pFET V_SG in series between the rails. At ss −40 °C a pFET at L = 0.25 µm needs about 0.76 V at 1 nA/µm, so two of them take more than 1.5 V and the pFET stack starves at the −40 °C corners at 1.5 V. L = 0.25 µm is the shortest length that the design allows, because pfet_01v8 at L = 0.15 µm leaks 3.7 nA per µm of width at V_SG = 0 at ff 85 °C (DR14). The tool places the pFET side at the density at which both V_SG fit under 1.8 V at ss −40 °C with the stack's sink still saturated, so the pFET side is alive at every 1.8 V corner and at 85 °C 1.5 V. At tt and ss −40 °C 1.5 V it starves, and at ff −40 °C 1.5 V it keeps a small share of the control current. Where it starves, MNAB carries the whole right-branch current, `ngate` falls by the extra V_GS of MNAB and the nFET loop alone sets the output current, which then about halves (0.99 µA against 1.83 µA at ss −40 °C 1.8 V in the `make amp-op` run of 2026-12-25, see [ohmic_amp_op.md](ohmic_amp_op.md)). The plan's probe fell to 0.16 µA there (DR26).

The same run drove the thd testbench's circuit, gain −1 into 100 kΩ at 1 Vpp and 1 kHz, and read each output device's current over a period. At every corner but the three −40 °C 1.5 V ones both devices kept at least 0.84 µA, so the stage stays class AB. At ss −40 °C 1.5 V the pFET output fell to 11 nA while the output sank its 5 µA peak, and the nFET output kept at least 0.96 µA, so there the output hands over from the pFET to the nFET with the pFET side nearly off. The gain, loop and swing rows still hold at that corner (see Testbenches).

## First operating point

The first DC operating point of the emitted schematic at tt 27 °C 1.8 V converged in the `make amp-op` run of 2026-12-25, with the amplifier as a unity-gain follower at V_CM 0.3 V and 200 nA at `ibias`.

| Node | V | Node | V |
|---|---|---|---|
| `out` | 0.3004 | `vtop` | 1.043 |
| `vb` | 0.2685 | `vs` | 1.032 |
| `foldp` | 0.1657 | `foldn` | 0.1610 |
| `mir` | 0.7027 | `left` | 0.2634 |
| `pgate` | 1.180 | `ngate` | 0.5085 |
| `vbnc` | 0.8106 | `vbpc` | 0.6562 |
| `vbcn` | 1.095 | `vbcp` | 0.5513 |

| Branch | Current |
|---|---|
| pair rail (MV: tail, replica and I_b,sat) | 0.490 µA |
| summing stage (MPSL and MPSR) | 0.474 µA |
| output stage at rest (MPO) | 2.20 µA |
| bias generation, `ibias` and the pair's iref included | 0.844 µA |
| total | 4.01 µA |

The sinks' I_b,sat/I_t of the pair is 4.085 there, inside ±5 % of 4.

## Testbenches

The testbenches are xschem schematics beside the cell (`xschem/tb_ac.sch`, `tb_loop.sch`, `tb_swing.sch`, `tb_iq.sch`, `tb_mc.sch`, `tb_offset.sch`, `tb_psrr.sch` and `tb_thd.sch`), written with CACE placeholders. `make` netlists each one and `sim/cace_deck.py` turns it into the plain deck `build/benches/NAME.spice`, which `signoff` runs as the bench of the same name. Each prints its figures as `name = number`. The fixtures (sources, resistors, probes and loads) stand outside the block.

| Bench | Rows | Setup | Figures |
|---|---|---|---|
| `ac` | `gain` | open loop at V_CM 0.3 V: DC closed by 1 TH from `out` to `inn`, and the stimulus into `inn` through 1 kF, 10 pF load; gain at 1 mHz, UGB and phase margin of the open loop | `gain_db`, `ugb_open_hz`, `pm_open_deg`, `vout_v` |
| `loop` | `ugb`, `phase_margin` | unity-gain follower at V_CM 0.3 V broken between `out` and `inn` by a Tian probe: one ac run with the probe's voltage source at 1 V, one with its current source into `inn` at 1 A, and the loop gain T = (T_v·T_i − 1)/(T_v + T_i + 2) from both, 10 pF load | `ugb_hz`, `pm_deg`, `loop_low_db`, `vout_v`, `vcm_v` |
| `swing` | `swing_high`, `swing_low` | open loop about V_CM 0.3 V, ΔV_in of +100 mV and then −100 mV (`alterparam` and `reset`), 20 kΩ to VDD/2 | `high_gap_mv`, `low_gap_mv`, `pgate_high_v`, `ngate_high_v`, `pgate_low_v`, `ngate_low_v` |
| `iq` | `quiescent_current` | unity-gain follower at V_CM 0.3 V, no signal, 200 nA from `vdd` into `ibias`, so the supply's current holds it | `supply_ua`, `vout_v` |
| `mc` | `mc_yield` | one instance in two states switched by `alterparam` and `reset` (DR29): the follower into 10 pF broken by the Tian probe, from which gain (the loop gain at 1 mHz), UGB, phase margin and PSRR come; then the open loop overdriven by ±100 mV into 20 kΩ to VDD/2 for the gaps. `pass` is 1 when each meets its limit from the row's `gain_min`, `ugb_min`, `pm_min` and `gap_max`, the gaps compared in volts (DR30) | `pass`, `gain_db`, `ugb_hz`, `pm_deg`, `psrr_db`, `high_gap_mv`, `low_gap_mv` |
| `offset` | `offset_sigma` | unity-gain follower at V_CM 0.3 V; V_os = V(out) − V(inp) | `vos_mv` |
| `psrr` | `psrr` | unity-gain follower at V_CM 0.3 V, 10 pF; 1 V of ripple on `vdd`, then on the input, at `fin`; PSRR is the input's gain over the supply's | `psrr_db`, `supply_gain_db`, `input_gain_db` |
| `thd` | `thd` | inverting gain of −1 with 100 kΩ resistors: `inp` and the source's DC level at V_CM 0.3 V, a fixture source of VDD/2 − 0.3 V in series with the feedback resistor, 1 Vpp at the output at 1 kHz; one period to settle and two to analyse in 0.2 µs steps; `sim/benches/thd.py` takes the FFT of the two periods and sums every harmonic to 100 kHz (DR31) | `thd_db`, `out_mean_v`, `harmonics`, `rest_in_na`, `rest_fb_na` |

The ac bench drives `inn` and not `inp`, because `vcm` is tied to `inp` inside the block: a stimulus on `inp` also moves the replica and the pair's rail, and the loop closes through `inn`. In a scratch run at tt 27 °C on 2026-12-24, whose decks the project does not keep, driving `inp` put the open loop's phase margin 4.6° above the probe's, and driving `inn` put it within 0.3°. For the same reason the mc bench takes its gain from the loop gain at 1 mHz, which in the follower is the open-loop gain from `inn`.

The followers' output sits at their input common mode, so the loop, iq, offset, psrr and mc benches hold `out` at 0.3 V, inside the range of 0.15 V to 0.4 V, and the loop bench prints it. In the loop bench the output also carries the gate of the input device on `inn`, a 320/2 µm pFET, beside the 10 pF load. The swing bench prints both output gate voltages beside the gaps, so a miss can be traced to the gate drive (DR5). In the thd bench no DC flows in either resistor at rest, and the bench prints both resistor currents (4.3 nA at tt, the offset over 100 kΩ) and the output's mean, which `sim/benches/thd.py` refuses more than 50 mV from VDD/2 (DR23, DR28).

The rows hold the schematic until the layout exists, as `ROW/schematic` in `signoff`. In the `signoff run` of 2026-12-25 (four cores, on the schematic, the design as committed) the binding rows were met at all 13 corners, `mc_yield` with 40 of 40 samples, and the three stretch rows that it measures.

| Row | Limit | Load | Worst figure | Worst corner |
|---|---|---|---|---|
| `gain` | at least 70 dB | into 10 pF alone | 90.43 dB | ff 85 °C 1.5 V |
| `ugb` | at least 100 kHz | into 10 pF alone | 123.8 kHz | ss 85 °C 1.5 V |
| `phase_margin` | at least 55° | into 10 pF alone | 64.20° | ff −40 °C 1.5 V |
| `quiescent_current` | at most 12 µA at 1.8 V | into 10 pF alone, no signal | 4.65 µA | ff 85 °C 1.8 V |
| `swing_high` | at most 150 mV | into 20 kΩ to VDD/2 | 1.18 mV | ss −40 °C 1.5 V |
| `swing_low` | at most 150 mV | into 20 kΩ to VDD/2 | 2.79 mV | ss 85 °C 1.5 V |
| `mc_yield` | at least 0.95 (38 of 40) at ss −40 °C 1.5 V | into 10 pF alone for gain, UGB and phase margin, into 20 kΩ to VDD/2 and 10 pF for the gaps | 1.0 (40 of 40) | |
| `offset_sigma` (stretch) | at most 3 mV σ, 40 samples at tt | into 10 pF alone | 2.70 mV | tt 27 °C 1.8 V |
| `thd` (stretch) | at most −60 dB at 1 kHz, 1 Vpp | into the 100 kΩ feedback resistors and 10 pF | −60.73 dB | ss −40 °C 1.5 V |
| `psrr` (stretch) | at least 60 dB at 1 kHz | into 10 pF alone | 64.82 dB | ss −40 °C 1.5 V |

With 20 kΩ to VDD/2 and the output at mid-supply, the small-signal open-loop gain falls under 70 dB, because each output device then carries only its rest current.

The plan's assumptions held: the UGB is least at 85 °C (123.8 kHz at ss 85 °C 1.5 V, against the 130.3 kHz that the tool sized from the closed form), and the phase margin is least at ff −40 °C. At ss −40 °C 1.5 V, where the pFET side of the class-AB control starves, the same run gave 100.9 dB, 133.4 kHz, 70.53°, 1.18 mV and 1.64 mV, so gain, loop and swing hold with the nFET side alone. The plan's probe, with its Miller capacitors on the output gates, lost its margin there (DR26). THD and PSRR are least there too, where the output hands over with the pFET side nearly off (see Class-AB headroom). With 20 kΩ in place of 100 kΩ in the thd bench (`signoff sim ... thd --at rfb=20k`, 2026-12-25, on an earlier design whose fold carried 1.3 times I_b,sat) the THD there was −51.2 dB, because the output then carries ±25 µA across the hand-over.

The offset is 2.70 mV σ over 40 samples at tt, against the stretch row's 3 mV. Most of it comes from the fold devices, whose g_m is 6.1 to 8.1 times G_m1 (DR21), because halving I_t for the flatness edge (DR18) halved G_m1 too; their area keeps their share down, and the steps that brought it under 3 mV are in What the study changed. `make mc` gives the spread over 300 samples (see Monte Carlo below).

### Checks of the measurements

`tests/test_amp_benches.py`, `tests/test_thd.py` and `tests/test_mc_report.py` run the measures on stand-ins and hand figures, and these are their checks (all met in the `make test` run of 2026-12-25).

| Check | Result |
|---|---|
| UGB and phase margin of the probe at tt 27 °C against the open loop of the ac bench with a feedback factor of 1 | 149.592 kHz against 149.550 kHz, 70.89° against 71.11°, within the 3 % and 3° of the test |
| the probe turned round (its sources on the other side) | the loop gain never crosses 0 dB and the bench fails |
| the loop gain's sign flipped, and the loop gain doubled | 250.89° and 299.3 kHz, both outside 3° and 3 % |
| the ac bench on a VCCS of 1 mS into 1 MΩ | 60.000 dB against 60 dB by hand, within 0.1 dB |
| the swing bench on a stand-in that clips 50 mV under VDD and 80 mV over ground | 50.04 mV and 80.04 mV, the extra 0.04 mV being 42.5 µA in the stand-in's 1 Ω |
| the same clipping at 149 mV and at 151 mV | the first meets both swing rows, the second misses both |
| the iq bench on 1.8 MΩ across the supply | 1.2000 µA, 1 µA and `ibias` |
| the offset bench on a follower 2 mV above its input | +2.0000 mV, within 0.05 mV and of the right sign |
| the psrr bench on a follower that takes 1/1001 of `vdd` through a divider | 60.009 dB against 60.009 dB by hand, within 0.5 dB |
| THD of a sine with a second harmonic at −60 dB and a third at −66 dB, as an array and through the thd deck on a stand-in | −59.027 dB against 10·log10(10⁻⁶ + 10⁻⁶·⁶) = −59.027 dB, within 0.5 dB |
| THD of a sine clipped at 0.9 and of a sine with a dead band of 2 %, against their Fourier coefficients in closed form | −27.49 dB against −27.49 dB, −38.17 dB against −38.17 dB, within 1 dB |
| the output's mean 49.9 mV and 50.1 mV from VDD/2 | the first passes, the second fails the thd bench |
| `pass` of the mc bench at tt with every limit just inside its figure, and with each of gain, UGB and phase margin just past | 1, then 0 for each |
| `pass` on two stand-ins whose high and low gaps are 80 mV and 50 mV and the reverse, `gap_max` in volts 1 µV under the greater gap | 0 in both orders, 1 just inside |
| the mc netlist | one instance of `ohmic_amp`, and no limit typed in the deck |
| σ of the report of `make mc` against `statistics.stdev` of the same printed samples | equal to 12 digits |
| a loop that never reaches 0 dB, a measure outside its sweep, a garbled and a missing figure, a short, non-uniform or garbled transient, a step that does not divide the periods | each fails |

The fault `narrow_output` makes the tool draw MPO as one device of W_min/2, 1.04 µm. In the `signoff run` of 2026-12-25 it failed `swing_high` on the schematic at all 13 corners, with high gaps of 203.5 mV to 291.6 mV.

### Monte Carlo

`make mc` runs the mc and offset benches with 300 samples each (`signoff sim ... --samples 300`) and writes [ohmic_amp_mc.md](ohmic_amp_mc.md) with `sim/mc_report.py`, and a histogram of each figure under `build/mc/plots/`. In its run of 2026-12-25 all 300 samples at ss −40 °C 1.5 V passed, the least UGB was 107.9 kHz and the least phase margin 66.4°. The PSRR over those samples had a mean of 61.6 dB and a σ of 4.1 dB, from 51.0 dB to 79.6 dB, so 107 of the 300 samples at that corner fall under the stretch row's 60 dB (DR32); without mismatch the same corner gives 64.8 dB. σ(offset) over 300 samples at tt was 2.680 mV, and the σ that `signoff sim` printed for the same samples was 2.680119 mV. For the 40 samples of the `signoff run` of 2026-12-25, the reader of `sim/mc_report.py`, run on that run's offset folders, gave σ = 2.698734 mV from the printed `vos_mv` of each sample, equal to the σ that `signoff` printed.

## Budgets

The plan holds each budget against its own row. These are the figures of the sized design on its schematic, with the run that gave each.

| Budget | Plan | This design | Run |
|---|---|---|---|
| Supply current at tt 27 °C 1.8 V | 7.4 µA | 4.01 µA, of which pair rail 0.49, summing stage 0.47, output stage 2.20, bias with `ibias` 0.84 | `make amp-op` of 2026-12-25 |
| Supply current over the corners, 1.8 V | 12 µA, the specification's | 4.65 µA at most | `signoff run` of 2026-12-25 |
| Area | 20,000 µm², the specification's stretch row: pair 16,436 µm², C_c about 1,400 µm², the rest about 2,000 µm² | pair 16,436 µm² as drawn; C_c 25.6 × 25.6 µm, 655 µm², which may sit over devices; the amplifier's own devices hold 1,637 µm² of gate area, which the pair's ratio of drawn area to gate area (3.06) puts near 5,000 µm² | the design file; the amplifier is not laid out |
| Offset | 3 mV σ, the specification's stretch row | 2.70 mV σ over 40 samples at tt, 2.68 mV over 300 | `signoff run` and `make mc` of 2026-12-25 |
| PSRR at 1 kHz | 60 dB, the specification's stretch row | 64.8 dB to 83.5 dB at the 13 corners; mean 61.6 dB, σ 4.1 dB over 300 samples at ss −40 °C 1.5 V | `signoff run` and `make mc` of 2026-12-25 |
| Runs of one `signoff run` | about 350 | the amplifier's rows add 52 runs of ac, loop, swing and iq, 13 of psrr and of thd, 40 of mc and 40 of offset, and the fault `narrow_output` 13 more; the checks of a whole run took 1,318 s on two cores (spec 968 s, faults 330 s) | the configuration; `.ci/run` of 2026-12-25 on a clean clone |

By that estimate the block would come to about 21,400 µm², over the stretch row's 20,000 µm², before the amplifier is laid out; widening the fold devices for the offset row added 210 µm² of gate. Most of the area is the pair, and the largest of the amplifier's own devices are the long pFET bias mirrors (MPB1, MPB0 and MPB3 hold 720 µm² of gate), then the top sources (282 µm²) and the fold sinks (228 µm²). `signoff` notes the area row as not measured and takes no pending row for a stretch row, so the project's row `tool:stretch:area` in `signoff/pending` keeps it in the list that CI prints.

## Operating-point study

`make amp-op` runs `sim/amp_op.py` on the schematic at all 13 corners and writes [ohmic_amp_op.md](ohmic_amp_op.md). Each corner takes five ngspice runs in its own folder: the follower at V_CM 0.3 V with a sweep of V_CM from 0 V to 0.7 V, the open loop with ΔV_in of +1 mV and −1 mV, the output closed through a 1 MΩ divider where it sources and where it sinks 30 µA into 20 kΩ to VDD/2, the open loop overdriven by ±100 mV with that load, and the thd testbench's circuit over two periods. The figures below are from its run of 2026-12-25.

| Question | Result | Worst corner |
|---|---|---|
| I_b,sat/I_t at V_CM 0.3 V (DR8) | 4.027 to 4.126, inside ±5 % of 4 | ff 85 °C 1.5 V |
| Lowest V_CM with I_b,sat/I_t within ±5 % of 4 (DR3) | 0.094 V to 0.098 V | ss −40 °C 1.5 V |
| Highest V_CM with I_b,sat/I_t within ±5 % of 4 | 0.519 V to 0.662 V | ff 85 °C 1.5 V |
| I_b,sat/I_t at ΔV_in of ±1 mV with `vcm` on `inp`, shift from ΔV_in = 0 (DR2) | at most 0.006 % | ss −40 °C 1.5 V |
| `pgate` reach from ground, input overdriven (DR5) | 0.015 V to 0.028 V | ss 85 °C 1.5 V |
| `ngate` reach from VDD, input overdriven (DR5) | 0.072 V to 0.099 V | ss 85 °C 1.5 V |
| Output gaps into 20 kΩ to VDD/2 | at most 1.2 mV high and 2.8 mV low | |
| Supply current with `ibias` | 2.68 µA to 4.30 µA | ss 85 °C 1.8 V |
| Output current at rest | 0.99 µA to 2.49 µA | ss −40 °C 1.5 V (least) |
| Fold sink's V_DS over its V_DS,sat (DR21) | 53 mV to 81 mV | ff −40 °C 1.5 V |
| V_DS of the left cascode MNCL | 78 mV to 126 mV | ff −40 °C 1.5 V |
| g_m of a fold sink and a top source over G_m1 (DR21) | 6.1 to 8.1 | ff −40 °C 1.5 V |

The common mode of 0.15 V to 0.4 V that the pin table gives lies inside the range at every corner, with 52 mV to spare at the floor and 119 mV at the top.

At 30 µA into the load, `pgate` sits 0.50 V to 1.14 V above ground while sourcing, far from its reach, because the pFET output is 136 times W_min. The tool takes the reach at ss −40 °C 1.5 V, 0.02 V for `pgate` and 0.075 V for `ngate`, where the study found 0.017 V and 0.074 V; `make amp-op` fails when the reach there passes the design's figure. At 85 °C both gates stop further from their rails (up to 0.028 V and 0.099 V), so the tool's margin check takes W_min at every corner, where the nFET's weakest is ss 85 °C 1.5 V.

The branch currents at tt 27 °C 1.8 V against the plan's budget:

| Branch | Plan (µA) | This design (µA) |
|---|---|---|
| Pair rail | 0.9 | 0.490 |
| Folded cascode and class-AB control | 2 | 0.474 |
| Output stage at rest | 3 | 2.199 |
| Bias generation with `ibias` | 1.5 | 0.844 |
| Total | 7.4 | 4.007 |

### What the study changed

The first sizing took the gate reach from the plan's probe, 0.12 V from the far rail for both gates. The study found `pgate` within 0.04 V of ground at ss −40 °C 1.5 V, so the tool takes the reach of each gate from the study, rounded up by 5 mV, and W_min of the pFET output fell from 2.76 µm to 2.10 µm. With the earlier figure, the fault `narrow_output`, at W_min/2, would have been 31 % wider than half the width that the swing current needs.

The first summing stage ran its fold at 1.3 times I_b,sat, its top sources at gm/ID of 10 /V at L = 12 µm, and MNFL as a copy of MNAB on `vbcn`. At −40 °C 1.5 V `mir` then sat 0.2 V above ground, MNFL had no V_DS left, `left` followed `mir` and the supply, and MNCL, in its triode region, carried the supply into `foldn`: the PSRR at 1 kHz was 25 dB at ss −40 °C 1.5 V. The top sources now run at gm/ID of 16 /V, which lifts `mir` by about 0.1 V there, and MNFL sits on `vbnc`, which follows ground, so `left` no longer follows the supply; the PSRR there was 63.7 dB with that stage and is 64.8 dB with the present one (see Testbenches). The same mismatch runs gave σ(offset) of 7.2 mV with the top sources at L = 4 µm and 400 nA, so the fold now carries I_b,sat and the top sources were made 8 µm long, which brought σ(offset) to 3.36 mV at 40 samples. These attempts were run with `signoff sim` of the mc, offset and psrr testbenches and with scratch decks on 2026-12-24 and 2026-12-25, whose decks the project does not keep.

The offset stretch row was then met by widening the fold devices. Each attempt below is one `python -m probias size` with the named change and one run of `signoff sim signoff/ohmic_amp.toml offset --schematic --samples 40` at tt (σ) and of the loop bench at the 13 corners (least phase margin), on 2026-12-25 in a scratch clone:

| Attempt | σ(offset) | Least phase margin |
|---|---|---|
| sinks at gm/ID 12 /V (0.85 µm), top sources at gm/ID 16 /V and L = 8 µm (the design before) | 3.36 mV | 68.3° |
| sinks at gm/ID 16 /V (1.9 µm) | 3.14 mV | |
| and top sources at gm/ID 20 /V, L = 8 µm | not run: 1,584 µm wide, outside the kit's model bins | |
| and top sources at gm/ID 18 /V, L = 8 µm | 1.77 mV, with 552 µm wide sources | |
| and top sources at gm/ID 16 /V, L = 12 µm (18.15 µm) | 2.45 mV | 60.2° |
| and top sources at gm/ID 14 /V, L = 12 µm (8.35 µm) | 2.88 mV | 66.9° |
| and top sources at gm/ID 15 /V, L = 12 µm (11.75 µm), kept | 2.70 mV | 64.2° |

The top sources hold most of the offset: their g_m is close to that of weak inversion, so only their area lowers their share, and their gate area loads the mirror node `mir`, whose pole costs phase margin. The kept sizing sits between the stretch row's 3 mV and the binding 55°. The 1,584 µm attempt made `size` stop on any device outside the kit's model bins.

Two points stay tight, and neither binds a row. The fold sinks keep 53 mV over their V_DS,sat at ff −40 °C 1.5 V, and the left cascode MNCL keeps 78 mV of V_DS there, because `mir` sits one V_SG of the top sources below a 1.5 V supply. The fold devices' g_m is 6.1 to 8.1 times G_m1, so their mismatch still sets most of the offset, lowered by their area (DR21).
