# ohmic_pair

`ohmic_pair` is the input cell of `ohmic_amp`. It contains a pFET differential pair (M1, M2) whose tail MT runs in the ohmic region, and the bias that holds the tail's saturation current at I_b,sat = 4·I_t, where I_t is the current of the pair's replica MR scaled up by k. At that ratio the pair's transconductance is maximally flat, and its linear range is V_L = (U_T/κ)(I_b,sat/I_t + 2) = 6·U_T/κ, three times that of a pair with a saturated tail. The cell takes a 75 nA reference at `iref` and draws about 1 µA from `vdd`.

MT, MD and MR share one rail, `vtop`, and one n-well, which is tied to `vtop`. MR has its gate at `vcm` and carries a fixed current, so `vtop` sits exactly one V_SG(MR) above the common mode. MD is a diode that carries the 4·I_t sink, and MT shares its gate `vb`. With the pair at balance MT runs with a V_SD of about 10 mV, and the tail carries I_b,sat/3. The rail driver MV supplies the tail's signal current, which rises to I_b,sat when the pair switches fully.

## Ports

| Pin | Direction | Function |
|---|---|---|
| vdd | supply | 1.5 V to 1.8 V |
| vss | supply | ground |
| inp, inn | input | pair gates |
| vcm | input | replica gate, at the input common mode (150 mV to 400 mV) |
| outp, outn | output | pair drains (current outputs) |
| iref | input | 75 nA into the cell, sunk by a diode to `vss` |

## Rail driver

The plan drives MV's gate from MR's drain, as a flipped voltage follower. That follower fails at ff 85 °C 1.8 V. MV then needs so little V_SG that MR's drain, which is also MV's gate, rises to within 10 mV of `vtop`, MR leaves saturation and stops setting I_t (second review, case 1). In this cell MR's drain `nd` folds into the nFET common-gate stage MC, whose drain `ng` drives MV. `nd` sits at the V_GS of the mirror, 0.43 V to 0.57 V over the corners, so MR keeps more than 350 mV of V_SD, while `ng` is free to sit one V_SG(MV) below `vdd`.

The fold works with currents in units of u = I_ref/4 = 18.75 nA. MNF sinks 2u from `nd`, and MPL sources 1u into `ng`, which MC passes down to `nd`, so MR carries exactly 1u. MB and MX copy the mirror's diode voltage onto MC's source, so MNF's drain sits at the reference diode's V_GS and MNF matches MN0. MK holds MNP's drain at the same voltage for the same reason. The loop from `vtop` through MR, MC and MV is compensated by MCC, an nFET gate of about 2 pF on `ng`.

## Devices

Every core device (M1, M2, MT, MD, MR) is made of the same 20/2 µm unit, so the array matches by count. The widths in this table are totals.

| Device | Type | W (µm) | L (µm) | Units | Role |
|---|---|---|---|---|---|
| M1, M2 | pfet_01v8 | 320 | 2 | 16 each | input pair, bulk `vtop` |
| MT | pfet_01v8 | 640 | 2 | 32 | ohmic tail, gate `vb` |
| MD | pfet_01v8 | 640 | 2 | 32 | diode copy of MT, carries I_b,sat |
| MR | pfet_01v8 | 40 | 2 | 2 | replica, 1/k of an input device (k = 8) |
| MV | pfet_01v8 | 200 | 0.25 | 10 | rail driver, bulk `vdd` |
| MPD, MPL, MPB | pfet_01v8 | 2 | 8 | 1 each | pFET mirror, 1u each |
| MC | nfet_01v8 | 8 | 1 | 1 | folded common gate, gate `vbn` |
| MB, MX | nfet_01v8 | 8, 2 | 1, 8 | 1 each | bias of MC's gate |
| MK | nfet_01v8 | 8 | 1 | 1 | holds MNP's drain |
| MN0 | nfet_01v8 | 8 | 8 | 4 | reference diode |
| MNP, MNF | nfet_01v8 | 2, 4 | 8 | 1, 2 | 1u to the pFET mirror, 2u from `nd` |
| MNB | nfet_01v8 | 66 | 8 | 33 | I_b,sat sink from `vb` |
| MCC | nfet_01v8 | 30 | 8 | 3 | rail loop compensation, about 2 pF |

## Hand calculation

The sizes follow from these steps, at 27 °C with U_T = 25.9 mV and an effective κ of 0.67 for the pair's density.

| Quantity | Calculation | Value |
|---|---|---|
| Replica current | 2u − 1u | 18.75 nA |
| I_t | k · 18.75 nA | 150 nA |
| Pair density at balance | (I_t/2) / (320/2) | 0.47 nA per square |
| I_b,sat | 32u | 600 nA |
| MNB | 32 units, plus one for its lower V_DS | 33 units |
| Quiescent tail | I_b,sat/3 | 200 nA |
| V_SD(MT) | U_T · ln(1.5) | 10.5 mV |
| vb − vcm | (U_T/κ) · ln(S_D/(4·k·S_R)) = (U_T/κ) · ln(1/2) | −27 mV |
| Lowest common mode | vb must keep about 4·U_T for MNB | about 130 mV |
| MV current | I_R + I_b,sat + I_tail | 820 nA |

The density matches the lower row of the probe that started this design (0.47 nA per square). A lower density would bring the pair closer to weak inversion but costs gate area, and the whole cell is already 14,800 µm². MT and MD are twice the pair's W/L, which puts `vb` about 30 mV below `vcm` and sets the lowest common mode. MNB's drain sits at `vb`, near 0.27 V, while the reference diode's drain sits at its V_GS, so MNB loses about 3 % of its current to drain-induced barrier lowering. The 33rd unit puts that back.

MV is 200/0.25 µm. At ss −40 °C 1.5 V and V_CM = 0.4 V, `vtop` is 1.34 V, so MV has only 0.16 V of V_SD and needs 0.84 V of V_SG for its 850 nA. That puts `ng` at 0.66 V, 0.10 V above `nd`, which is the least V_DS that MC has at any corner and common mode of the operating-point run. MV's width keeps that V_SG low. Its length is 0.25 µm rather than the kit's minimum of 0.15 µm to keep short-channel leakage down.

## Operating points

These figures come from `make op` of 2026-12-23 on the schematic netlist, with the inputs and `vcm` at 300 mV and the drains held at 0 V. The table for all 13 corners and the generator's notes are in [ohmic_pair_op.md](ohmic_pair_op.md).

| Figure | tt 27 °C 1.8 V | ss −40 °C 1.5 V |
|---|---|---|
| vtop | 1.074 V | 1.242 V |
| vb | 0.267 V | 0.269 V |
| nd | 0.492 V | 0.564 V |
| ng | 1.190 V | 0.670 V |
| Replica current | 18.81 nA | 19.13 nA |
| I_t (k · replica) | 150.5 nA | 153.1 nA |
| I_b,sat (MNB) | 606.7 nA | 599.2 nA |
| I_b,sat/I_t | 4.031 | 3.915 |
| Quiescent tail current | 220.9 nA | 232.6 nA |
| V_SD(MT) | 11.4 mV | 10.3 mV |
| MV current | 846 nA | 851 nA |

I_b,sat/I_t lies between 3.915 (ss −40 °C 1.5 V) and 4.061 (ff 85 °C 1.5 V) over the 13 corners, within ±5 % of 4. The quiescent tail is 1.43·I_t to 1.53·I_t rather than the 4/3·I_t of the weak-inversion formula, because the pair and MT run in moderate inversion. The ratio holds its window from V_CM = 150 mV up to 400 mV at every corner. At 100 mV it falls to 3.70 (ss −40 °C 1.5 V), because MNB runs out of V_DS.

## Rail loop

The `rail` testbench (`sim/benches/rail.spice`) holds MR's V_SD and the tail's quiescent share on the extracted cell at all 13 corners, at V_CM of 0.15 V and 0.4 V. In the `signoff run` of 2026-12-23 the least V_SD of MR was 353.6 mV (ss 85 °C 1.8 V, V_CM 0.15 V, at least 100 mV asked), and the largest tail share was 0.377 of 33u (ss −40 °C 1.5 V, V_CM 0.4 V, at most 0.45 asked).

`make probes` runs two probes on the schematic. The plain follower of the plan leaves MR 9.7 mV of V_SD at ff 85 °C 1.8 V, where the tail carries 0.74 of I_b,sat, against 184 mV and 0.37 at tt 27 °C. The step probe injects a 50 nA step into `vtop` and measures the rail's settling.

| Corner | Peak (mV), schematic | Undershoot, schematic | Peak (mV), extracted | Undershoot, extracted |
|---|---|---|---|---|
| tt 27 °C 1.8 V | 7.13 | 0.048 | 6.60 | 0.101 |
| ss −40 °C 1.5 V | 6.45 | 0.032 | 5.97 | 0.077 |
| ff 85 °C 1.8 V | 7.58 | 0.064 | 7.03 | 0.123 |
| ff −40 °C 1.5 V | 6.71 | 0.028 | 6.21 | 0.073 |
| ss 85 °C 1.5 V | 7.34 | 0.064 | 6.82 | 0.121 |

The undershoot is the dip below the final value over the peak above it. On the extracted netlist it is two to two and a half times as large, and at most 0.123 of the peak at the corners run.

These come from the `make probes` runs of 2026-12-23, on the schematic netlist and, with `PROBE_NETLIST=build/signoff/ohmic_amp/netlists/ohmic_pair.spice`, on the netlist that `signoff run` extracted. `make test` recomputes the tt figures from the probe's waveform, and checks that the peak lies between half and all of 50 nA times the largest impedance of `vtop` from an ac run of the same bias (225 kΩ, so 11.3 mV, at tt). The same probe on a copy of the netlist without MCC, run on the same day, gave a 376 mV excursion and an undershoot of 0.62 of the peak at tt 27 °C, and a rail that did not settle at ss −40 °C 1.5 V.

## Layout

`make layout` runs `layout/ohmic_pair.tcl` in Magic and writes `build/layout/ohmic_pair.gds`. The cell is 154.4 µm × 96.0 µm.

The core devices form two rows of 51 columns each around MR's two units, which sit at the centre. Each row is the mirror image of its half and the upper row is the lower one turned by 180°, with M1 and M2 swapped, so every core device has its centroid at the array's centre. Each row ends in a dummy unit on both sides, whose terminals are tied to `vtop`. A closed n-tap ring on `vtop` encloses the core's n-well, with one more tap strip along the centre channel. MV sits in its own n-well on `vdd`, and a p-tap ring on `vss` encloses the whole cell. The nFET mirror is four rows of 2/8 µm fingers with the reference diode MN0 at the centre of the middle rows. Every port is labelled on metal in the top cell.

In the `signoff run` of 2026-12-23 the layout had no DRC violation, LVS matched 18 devices and 8 ports, and the extraction found 2103 fF of wiring capacitance.

## Not yet measured

The linear range and the V_5% ratio of the extracted cell in both tail modes come with the linrange testbench, which is not built yet (`signoff/pending`).
