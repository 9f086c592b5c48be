# ohmic_pair

`ohmic_pair` is the input cell of `ohmic_amp`. It contains a pFET differential pair (M1, M2) whose tail MT runs in the ohmic region, and the bias that holds the tail's saturation current at I_b,sat = 4·I_t, where I_t is the current of the pair's replica MR scaled up by k. At that ratio the pair's transconductance is maximally flat. In the weak-inversion closed form its linear range is V_L = (U_T/κ)(I_b,sat/I_t + 2) = 6·U_T/κ, three times that of a pair with a saturated tail. On the extracted cell the V_L ratio is 2.3 to 2.6 over the 13 corners and both common modes of the linrange testbench (`signoff run` of 2026-12-24, see Results). The cell takes a 37.5 nA reference at `iref` and draws 513.5 nA from `vdd` at tt 27 °C 1.8 V, of which 485.6 nA, the sum of the tail, replica and I_b,sat branches, flows through the rail driver MV (`make op` of 2026-12-24, `iref` not counted).

MT, MD and MR share one rail, `vtop`, and one n-well, which is tied to `vtop`. MR has its gate at `vcm` and carries a fixed current, so `vtop` sits exactly one V_SG(MR) above the common mode. MD is a diode that carries the 4·I_t sink, and MT shares its gate `vb`. With the pair at balance MT runs with a V_SD of about 10 mV, and the tail carries I_b,sat/3. The rail driver MV supplies the tail's signal current, which rises to I_b,sat when the pair switches fully.

## Ports

| Pin | Direction | Function |
|---|---|---|
| vdd | supply | 1.5 V to 1.8 V |
| vss | supply | ground |
| inp, inn | input | pair gates |
| vcm | input | replica gate, at the input common mode (150 mV to 400 mV) |
| outp, outn | output | pair drains (current outputs) |
| iref | input | 37.5 nA into the cell, sunk by a diode to `vss` |

## Rail driver

The plan drives MV's gate from MR's drain, as a flipped voltage follower. That follower fails at ff 85 °C 1.8 V. MV then needs so little V_SG that MR's drain, which is also MV's gate, rises to within 10 mV of `vtop`, MR leaves saturation and stops setting I_t (Design review of the plan, DR15). In this cell MR's drain `nd` folds into the nFET common-gate stage MC, whose drain `ng` drives MV. `nd` sits one V_GS of MX above ground, 0.27 V to 0.47 V over the corners and 0.08 V to 0.12 V below the reference diode's V_GS (`make op` of 2026-12-24), so MR keeps more than 450 mV of V_SD, while `ng` is free to sit one V_SG(MV) below `vdd`.

The fold works with currents in units of u = I_ref/4 = 9.375 nA. MNF sinks 9u from `nd`, and MPL sources 1u into `ng`, which MC passes down to `nd`, so MR carries exactly 8u (75 nA). MR is as large as one input device (k = 1), so I_t equals MR's current. MB and MX copy a diode voltage onto MC's gate, and MK holds MNP's drain near the reference diode's V_GS. The loop from `vtop` through MR, MC and MV is compensated by the MIM capacitor CM from `ng` to `vtop`, about 2.76 pF, which splits the poles of `ng` and `vtop`.

## Start-up

MPD, MPB, MB, MX, MK and MNP form a self-biased loop that makes `vbp` and `vbn`. It has a second stable state at zero current, in which MC is off, MV is fully on, `vtop` sits at `vdd` and the tail saturates (DR16). The start-up device MS, a 1/4 µm nFET from `vdd` to `vbn` with its gate on `vbp`, leaves that state. While the loop is off, `vbp` follows `vdd` and `vbn` sits at ground, so MS conducts and lifts `vbn` until MC and MK turn on. Once the loop runs, MS carries at most 253 pA, 2.7 % of u, at ff 85 °C 1.8 V, where `vbp` lies 0.37 V above `vbn`, and less than 50 pA at every other corner. `make op` reports its current at every corner, and `make test` compares that figure at ff 85 °C 1.8 V with a lone device of MS's size biased at the cell's `vbp` and `vbn` (within 2 %). In the test run of 2026-12-24 (`pytest -s`) the cell's MS carried 252.5 pA and the lone device 252.6 pA.

The `startup` testbench (`sim/benches/startup.spice`) ramps `vdd` and `iref` from zero in 10 µs with the inputs and `vcm` at 0.3 V, and prints the time from the end of the ramp until the tail current stays within 5 % of its operating-point value. After the loop starts, `vtop` falls from near `vdd` at the rate I_PL/C_M that MPL's 1u can slew the Miller capacitor, 3.4 mV/µs, and this slew sets the time. The project row `startup_time` holds it at 200 µs or less on the extracted cell at all 13 corners. In the `signoff run` of 2026-12-24 it was 46.1 µs to 173.8 µs.

| Corner | 1.5 V (µs) | 1.8 V (µs) |
|---|---|---|
| tt 27 °C | | 90.3 |
| tt −40 °C | 48.8 | 50.5 |
| tt 85 °C | 76.3 | 172.2 |
| ss −40 °C | 54.1 | 51.7 |
| ss 85 °C | 67.1 | 173.8 |
| ff −40 °C | 46.1 | 48.1 |
| ff 85 °C | 83.9 | 169.8 |

CM sets this time as well as the damping of the rail loop (see Rail loop). The plate sizes tried at the 37.5 nA reference, with their start-up times and undershoots, are listed under Flatness edge in Linear range.

The fault `no_startup` removes MS from the schematic and the layout. In the same `signoff run` its cell did not settle within the 1 ms transient at the six −40 °C corners, and took 223.3 µs to 330.6 µs at the other seven, so all 13 corners were outside the row.

The probe `sim/probes/startup_ramps.spice` (`make probes`) repeats the power-up with ramps of 1 µs, 100 µs and 1 ms. In the runs of 2026-12-24, with each corner's resistor and capacitor models, the settling times after the end of the ramp were as below. A time of 0 means that the tail had settled before the ramp ended.

| Corner | Netlist | 1 µs ramp (µs) | 100 µs ramp (µs) | 1 ms ramp (µs) |
|---|---|---|---|---|
| tt 27 °C 1.8 V | schematic | 86.0 | 90.5 | 0 |
| ss −40 °C 1.5 V | schematic | 55.0 | 31.5 | 0 |
| ff 85 °C 1.8 V | schematic | 159.0 | 128.5 | 0 |
| tt 27 °C 1.8 V | extracted | 95.0 | 91.5 | 0 |
| ss −40 °C 1.5 V | extracted | 58.6 | 38.5 | 0 |
| ff 85 °C 1.8 V | extracted | 171.4 | 134.5 | 0 |

## Replica matching

I_b,sat/I_t depends on the match of the mirrors that set MR's current (MNF, MPL through MPD and MNP) with the sink MNB. The first cell drew MR's current as the 2u of MNF minus the 1u of MPL, from single 2/8 µm units, so a unit's mismatch moved I_t by twice its own share (DR17). In this cell MNF is nine units and MPL subtracts only one ninth of its current. The mirrors stay at 2/8 µm per unit and share the reference MN0.

The rail bench (`sim/benches/rail.py`) sums the currents of every unit of MNB and of MR in the extracted netlist and prints I_b,sat/I_t. Two project rows hold it on the extracted cell, both at V_CM of 0.15 V and 0.4 V.

| Row | Limit | Result, `signoff run` of 2026-12-24 | Where |
|---|---|---|---|
| `bias_ratio` | 3.8 to 4.2, all 13 corners | 3.924 to 4.161 | ss −40 °C 1.5 V at 0.15 V, ff 85 °C 1.5 V at 0.4 V |
| `bias_ratio_spread` | sigma/mean at most 0.02, 40 mismatch samples | 0.0106 (0.15 V), 0.0107 (0.4 V) | ss −40 °C 1.5 V |

The ratio rises by 0.13 to 0.15 from V_CM = 0.15 V to 0.4 V at every corner, because `vb`, and with it MNB's V_DS, follows the common mode.

These sizings were tried on the schematic of the earlier 75 nA cell, with the kit's mismatch at ss −40 °C 1.5 V, in runs of 2026-12-23 whose scratch decks are not kept in the project. The table records how the mirrors were chosen and was not run again at 37.5 nA.

| Attempt | MNF, MPL (units) | MX (µm) | σ of I_b,sat/I_t | Outcome |
|---|---|---|---|---|
| first cell | 2, 1 (k = 8) | 2/8 | 6.0 % | too wide |
| 1 | 10, 2 | 2/8 | 1.6 % | meets 2 %, but subtracts 2u |
| 2 | 10, 2, with MNP and MPD doubled | 2/8 | 1.43 % | MC fell into its triode region in one sample (0.116 V of V_DS) |
| 3, this cell | 9, 1 | 8/1 | 1.25 % | kept, MC keeps at least 0.17 V of V_DS |

With MX at 8/1 µm, `vbn` and with it `nd` sit about 0.1 V lower, which gives MC the V_DS that attempt 2 lacked. A grounded 2 pF compensation capacitor on `ng`, as in the first cell, rang with an undershoot of 0.67 to 0.95 of the step peak once MR was eight times larger, so the cell uses the Miller capacitor CM instead.

### Tail ratio

The sinks' ratio counts MNB's current, so it cannot see MT. A tail drawn larger or smaller than MD leaves it unchanged. The linrange bench therefore also measures I_b,sat/I_t where the analysis defines it. I_b,sat is the tail's own saturated current, taken as half the output swing of the saturated mode (`ibsat_na`), and I_t is k times MR's current in the same run, at ΔV_in = 0 (`tail_ratio`). At ±0.4 V the saturated pair is switched to within 0.2 % (tanh of x is 0.9986 at 85 °C for κ = 0.56), so the figure reads that much low. Project rows hold it on the extracted cell at V_CM of 0.15 V (`tail_ratio`, in the runs of the specification's `v5_ratio`) and 0.4 V (`tail_ratio_high_cm`).

| Row | Limit | Result, `signoff run` of 2026-12-24 | Where |
|---|---|---|---|
| `tail_ratio` | 3.8 to 4.2, all 13 corners, V_CM 0.15 V | 3.832 to 3.969 | ss −40 °C 1.5 V |
| `tail_ratio_high_cm` | 3.8 to 4.2, all 13 corners, V_CM 0.4 V | 3.979 to 4.100 | ff 85 °C 1.5 V |
| `tail_ratio_spread` | sigma/mean at most 0.02, 40 mismatch samples | 0.0119 (0.15 V), 0.0120 (0.4 V) at both supplies | ss −40 °C 1.5 V and 1.8 V |

The tail ratio is 1.5 % (85 °C) to 2.4 % (−40 °C) below the sinks' ratio at every corner, as the table shows (same run). When the pair has switched, MT keeps only a few hundred millivolts of V_SD, while MD, a diode, keeps a whole V_SG. MT then carries less than MD at the same gate voltage, through channel-length modulation and drain-induced barrier lowering at L = 2 µm. With the pair switched at tt 27 °C on the schematic, MT has 0.228 V of V_SD against MD's 0.773 V, and carries 0.9817 of MD's current. `make test` compares that current ratio with the tail ratio over the sinks' ratio (3.916 against 3.989, also 0.9817) within 0.003. These figures come from the test run of 2026-12-24 (`pytest -s`). The same tests hold I_t within 0.2 % of the rail bench's figure, and I_b,sat and the ratio within 5 % of the sinks' figures.

| Corner | Tail ratio, 0.15 V | Sink ratio, 0.15 V | Difference | Tail ratio, 0.4 V | Sink ratio, 0.4 V | Difference |
|---|---|---|---|---|---|---|
| tt 27 °C 1.8 V | 3.916 | 3.989 | −1.8 % | 4.049 | 4.125 | −1.8 % |
| tt −40 °C 1.5 V | 3.840 | 3.933 | −2.4 % | 3.988 | 4.085 | −2.4 % |
| tt −40 °C 1.8 V | 3.841 | 3.934 | −2.4 % | 3.988 | 4.085 | −2.4 % |
| tt 85 °C 1.5 V | 3.963 | 4.022 | −1.5 % | 4.094 | 4.156 | −1.5 % |
| tt 85 °C 1.8 V | 3.962 | 4.021 | −1.5 % | 4.093 | 4.155 | −1.5 % |
| ss −40 °C 1.5 V | 3.832 | 3.924 | −2.3 % | 3.979 | 4.076 | −2.4 % |
| ss −40 °C 1.8 V | 3.833 | 3.927 | −2.4 % | 3.981 | 4.078 | −2.4 % |
| ss 85 °C 1.5 V | 3.956 | 4.016 | −1.5 % | 4.088 | 4.150 | −1.5 % |
| ss 85 °C 1.8 V | 3.956 | 4.016 | −1.5 % | 4.087 | 4.149 | −1.5 % |
| ff −40 °C 1.5 V | 3.849 | 3.941 | −2.3 % | 3.996 | 4.093 | −2.4 % |
| ff −40 °C 1.8 V | 3.848 | 3.941 | −2.3 % | 3.996 | 4.092 | −2.4 % |
| ff 85 °C 1.5 V | 3.969 | 4.028 | −1.5 % | 4.100 | 4.161 | −1.5 % |
| ff 85 °C 1.8 V | 3.968 | 4.026 | −1.5 % | 4.099 | 4.160 | −1.5 % |

The tail ratio meets its window at every corner without mismatch, but its least figure, 3.832 at ss −40 °C 1.5 V and V_CM 0.15 V, lies only 0.8 % above the window. In the 40 mismatch samples of the `tail_ratio_spread` row at that corner, 13 samples fell below 3.8 at 0.15 V (least 3.736, mean 3.827) and none at 0.4 V (3.878 to 4.072). At 1.8 V the same 13 seeds fell below 3.8 (least 3.737), and none at 0.4 V. No row gates the tail ratio of each sample today. The sinks' ratio in the 40 samples of the `bias_ratio_spread` row, drawn with the same seeds, stayed within its window (3.808 to 4.152). The lower ratio at −40 °C moves the cell away from the flatness edge of DR18.

The fault `tail_units_x125` draws MT with 40 units in place of 32 in the schematic and the layout and leaves MD alone. In the `signoff run` of 2026-12-24 its tail ratio read 4.787 to 4.957 at all 13 corners, and `tail_ratio` failed. The fault run takes only that row, at V_CM 0.15 V. On the earlier 75 nA cell with the 40 × 40 µm capacitor, a `signoff sim` of the rail bench on the patched copy's extracted cell at tt 27 °C gave the same sinks' ratio as the unpatched cell, 3.980 at V_CM 0.15 V and 4.115 at 0.4 V, which the row `bias_ratio` would have passed.

## Devices

Every core device (M1, M2, MT, MD, MR) is made of the same 20/2 µm unit, so the array matches by count. The widths in this table are totals.

| Device | Type | W (µm) | L (µm) | Units | Role |
|---|---|---|---|---|---|
| M1, M2 | pfet_01v8 | 320 | 2 | 16 each | input pair, bulk `vtop` |
| MT | pfet_01v8 | 640 | 2 | 32 | ohmic tail, gate `vb` |
| MD | pfet_01v8 | 640 | 2 | 32 | diode copy of MT, carries I_b,sat |
| MR | pfet_01v8 | 320 | 2 | 16 | replica, the size of one input device (k = 1) |
| MV | pfet_01v8 | 200 | 0.25 | 10 | rail driver, bulk `vdd` |
| MPD, MPL, MPB | pfet_01v8 | 2 | 8 | 1 each | pFET mirror, 1u each |
| MC | nfet_01v8 | 8 | 1 | 1 | folded common gate, gate `vbn` |
| MB, MX | nfet_01v8 | 8 | 1 | 1 each | bias of MC's gate |
| MK | nfet_01v8 | 8 | 1 | 1 | holds MNP's drain |
| MS | nfet_01v8 | 1 | 4 | 1 | start-up, off once the loop runs |
| MN0 | nfet_01v8 | 8 | 8 | 4 | reference diode |
| MNP | nfet_01v8 | 2 | 8 | 1 | 1u to the pFET mirror |
| MNF | nfet_01v8 | 18 | 8 | 9 | 9u from `nd` |
| MNB | nfet_01v8 | 66 | 8 | 33 | I_b,sat sink from `vb` |
| CM | cap_mim_m3_1 | 37 | 37 | 1 | Miller compensation from `ng` to `vtop`, about 2.76 pF |

## Hand calculation

The sizes follow from these steps, at 27 °C with U_T = 25.9 mV and an effective κ of 0.67 for the pair's density.

| Quantity | Calculation | Value |
|---|---|---|
| Replica current | 9u − 1u | 75 nA |
| I_t | k · 75 nA, with k = 1 | 75 nA |
| Pair density at balance | (I_t/2) / (320/2) | 0.23 nA per square |
| I_b,sat | 32u | 300 nA |
| MNB | 32 units, plus one for its lower V_DS | 33 units |
| I_b,sat/I_t from the unit counts | 33 / (9 − 1) | 4.125, 4.03 to 4.13 after MNB's shortfall |
| Quiescent tail | I_b,sat/3 | 100 nA |
| V_SD(MT) | U_T · ln(1.5) | 10.5 mV |
| vb − vcm | (U_T/κ) · ln((I_b,sat/S_D)/(I_t/S_R)) = (U_T/κ) · ln(2) | 27 mV below V_CM |
| Lowest common mode | vb must keep about 4·U_T for MNB | about 130 mV |
| MV current | I_R + I_b,sat + I_tail | 475 nA |
| Miller capacitance | 2 fF/µm² · (37 µm + 0.15 µm)² | 2.76 pF |
| Slew of `vtop` at start-up | I_PL / C_M = 9.375 nA / 2.76 pF | 3.4 mV/µs |

MNB's drain sits at `vb`, near 0.27 V, while the reference diode's drain sits at its V_GS of 0.39 V to 0.54 V. Through drain-induced barrier lowering and channel-length modulation MNB then carries 1.1 % (ff 85 °C) to 3.2 % (ss −40 °C) less than 33/4 of `iref`, 1.8 % at tt 27 °C, as the shortfall column of the `make op` report of 2026-12-24 gives. The 33rd unit puts that back. `make test` checks the ratio of the rail bench at tt 27 °C 1.8 V against the unit-count figure within 4 % (4.125 against 4.125 at V_CM 0.4 V in the test run of 2026-12-24), and against the currents that `sim/op.py` reads by device name within 0.1 %. It also measures the slope of `vtop` during power-up at ff 85 °C 1.8 V and checks it against I_PL/C_M within 20 %. In its run of 2026-12-24 the slope was 3.59 mV/µs against 3.40 mV/µs, because the ff corner takes the low capacitor model while the hand figure uses the nominal 2 fF/µm².

MV is 200/0.25 µm. At ss −40 °C 1.5 V, `vtop` is 1.21 V with V_CM at 0.3 V, so MV has only 0.29 V of V_SD and needs 0.80 V of V_SG. That puts `ng` at 0.70 V, 0.24 V above `nd`, which is the least V_DS that MC has at any corner of the operating-point run. Its length is 0.25 µm rather than the kit's minimum of 0.15 µm to keep short-channel leakage down.

## Operating points

These figures come from `make op` of 2026-12-24 on the schematic netlist, with the inputs and `vcm` at 300 mV and the drains held at 0 V. The table for all 13 corners and the generator's notes are in [ohmic_pair_op.md](ohmic_pair_op.md). Every deck of the pair under `sim/` takes its sources (supply, `iref`, the inputs and `vcm`, the drains held at ground) from one include, `sim/pair_frame.spice`, and its model and corner lines from the specification's corner table, resistor and capacitor corners included.

| Figure | tt 27 °C 1.8 V | ss −40 °C 1.5 V |
|---|---|---|
| vtop | 1.043 V | 1.210 V |
| vb | 0.269 V | 0.269 V |
| nd | 0.364 V | 0.463 V |
| ng | 1.216 V | 0.698 V |
| Reference diode V_GS | 0.462 V | 0.544 V |
| Replica current (I_t) | 74.35 nA | 74.39 nA |
| I_b,sat (MNB) | 303.7 nA | 299.6 nA |
| I_b,sat/I_t | 4.085 | 4.027 |
| Quiescent tail current | 107.5 nA | 112.6 nA |
| V_SD(MT) | 10.9 mV | 9.8 mV |
| Start-up current (MS) | 3.9·10⁻⁴ pA | 2·10⁻¹⁹ pA |
| Supply current, `iref` not counted | 513.5 nA | 514.2 nA |

At V_CM = 0.3 V, I_b,sat/I_t lies between 4.027 (ss −40 °C 1.5 V) and 4.126 (ff 85 °C 1.5 V) over the 13 corners. The quiescent tail is 1.42·I_t to 1.51·I_t rather than the 4/3·I_t of the weak-inversion formula, because the pair and MT run in moderate inversion. The ratio holds its ±5 % window from V_CM = 100 mV, the lowest point of the grid, up to 400 mV at every corner.

`make test` compares these figures at tt 27 °C 1.8 V with hand calculations from the same run or from the committed fits (`data/fits.csv`). The runner and hand figures below were printed by the test run of 2026-12-24 (`pytest -s`).

| Check | Runner | Hand | Allowed |
|---|---|---|---|
| MV's current against tail, replica and I_b,sat diode (KCL at `vtop`) | 485.60 nA | 485.59 nA | 0.1 % |
| supply current against MV plus three mirror units of `iref`/4 | 513.5 nA | 513.7 nA | 1 % |
| `vtop` − V_CM against V_SG of the fitted pfet_01v8 at MR's density | 0.7428 V | 0.7429 V | 5 % |
| `vref` − `nd` against the weak-inversion fits of nfet_01v8 at L = 8 µm and 1 µm | 97.3 mV | 90.3 mV | 30 % |
| κ implied by `vb` − V_CM and the size ratio of MD and MR | 0.587 | 0.56 | 30 % |

The runner reads `iref`, the design common mode and the common-mode grid from its deck, and fails unless every grid point prints every figure as a finite number and every branch current is positive.

## Rail loop

The rail bench also holds MR's V_SD and the tail's quiescent share on the extracted cell at all 13 corners, at V_CM of 0.15 V and 0.4 V. The share is the tail current over the design I_b,sat, which the bench takes as `iref` times the W/L of the I_b,sat sink over that of the reference diode, both read from the netlist (33u). In the `signoff run` of 2026-12-24 the least V_SD of MR was 476.5 mV (ss 85 °C 1.8 V, V_CM 0.15 V, at least 100 mV asked), and the largest tail share was 0.365 (ff −40 °C 1.8 V, V_CM 0.4 V, at most 0.45 asked).

`make probes` runs two probes of the loop with `sim/probes/run.py`, which takes the corner's lines from the specification's table and fails on a figure that is missing or not a number. The plain follower of the plan leaves MR 2.7 mV of V_SD at ff 85 °C 1.8 V, where the tail carries 0.93 of I_b,sat, against 114 mV and 0.37 at tt 27 °C (`make probes` of 2026-12-24). The step probe injects a 50 nA step into `vtop` and measures the rail's settling.

| Corner | Peak (mV), schematic | Undershoot, schematic | Peak (mV), extracted | Undershoot, extracted |
|---|---|---|---|---|
| tt 27 °C 1.8 V | 3.60 | 0.093 | 3.54 | 0.208 |
| ss −40 °C 1.5 V | 3.60 | 0.026 | 3.52 | 0.123 |
| ff 85 °C 1.8 V | 3.85 | 0.149 | 3.81 | 0.264 |
| ff −40 °C 1.5 V | 3.70 | 0.067 | 3.62 | 0.183 |
| ss 85 °C 1.5 V | 3.81 | 0.096 | 3.71 | 0.218 |

The undershoot is the dip below the final value over the peak above it. On the extracted netlist it is at most 0.264 of the peak at the corners run. CM trades this damping against the start-up time (see Start-up).

These come from the `make probes` runs of 2026-12-24, with each corner's resistor and capacitor models, on the schematic netlist and, with `PROBE_NETLIST` set to a copy of `build/signoff/ohmic_amp/netlists/ohmic_pair.spice`, on the netlist that the `signoff run` of the same day extracted. The runs of 2026-12-23, on the earlier 75 nA cell with the 40 × 40 µm capacitor, had used the nominal capacitor model at every corner, and gave undershoots of 0.008 to 0.058 on the schematic. `make test` recomputes the tt figures from the probe's waveform. It also compares the peak with a critically damped band-pass rail, whose step peak is 2/e of the step current times the largest impedance: the ac run of `vtop` at the same bias gives 104.5 kΩ, so 3.84 mV against the probe's 3.60 mV at tt in the test run of 2026-12-24 (`pytest -s`), and the test allows 30 %.

`make test` checks the plain follower's figures at ff 85 °C 1.8 V by a second simulation. Lone copies of MR and MT, biased at the `vtop`, `vb`, `vs` and V_SD that the probe prints, must carry what one mirror unit sinks from MR's drain (9.800 nA against 9.798 nA) and the printed share of 33/4 of `iref` (0.9328 against 0.9330), each within 2 %, in the test run of 2026-12-24.

## Layout

`make layout` runs `layout/ohmic_pair.tcl` in Magic and writes `build/layout/ohmic_pair.gds`. The GDS of the `make layout` run of 2026-12-24 has a bounding box of 174.9 µm × 94.0 µm (16,436 µm², the area that `signoff run` reports).

The core devices form two rows of 58 columns. Each half row spreads its units of MT, MD, M1, M2 and MR evenly along its length, each row is the mirror image of its half, and the upper row is the lower one turned by 180° with M1 and M2 swapped, so every core device, MR included, has its centroid at the array's centre. Each row ends in a dummy unit on both sides, whose terminals are tied to `vtop`. A closed n-tap ring on `vtop` encloses the core's n-well, with one more tap strip along the centre channel. MV sits in its own n-well on `vdd`, and a p-tap ring on `vss` encloses the whole cell. The pFET mirror (MPL, MPD, MPB, between two dummies) and the folded stage (MS, MC, MB, MK, MX) share one row beside MV.

The nFET mirror is four rows of 2/8 µm fingers. The reference diode MN0 sits at the centre of the two middle rows, MNB fills the first three rows, and the last row holds MNF's nine units with MNP at its end. CM lies just below the core's ring on the right, over the mirror rows, with its bottom plate tied to the ring.

In the `signoff run` of 2026-12-24 the layout had no DRC violation, LVS matched 19 devices and 8 ports, and the extraction found 2637 fF of wiring capacitance.

### Guard rings

The core's n-well carries an n-tap ring on `vtop`, and the whole cell lies inside a p-tap ring on `vss`. Both rings are 0.8 µm wide, with li and metal 1 over their whole length. The contact rows of the bars along x run through the corners, and the contact columns of the bars along y stop 0.19 µm short of those rows (mcon.2). Magic would merge two contact areas that touched, and the cut arrays of a merged area need not keep their spacing across the corner. The `vtop` ring reaches the m2 tracks of the core and, through the m3 risers, the label `vtop` on the metal 3 bar over MV, which is no port. The `vss` ring carries the `vss` pin.

`layout/check_ring.py` checks the rings of the drawn GDS with KLayout's Python. `make` runs it after the layout and stops when a ring fails, and `make test` runs it again and prints its figures (`make rings` runs it alone). Its ring table gives each cell's rings with their tap implant, their net and the devices that they guard. The sizes and unit counts of those devices are read from the device table of `layout/ohmic_pair.tcl`, never from the GDS.

| Ring | Tap | Net | Guarded gates | Well |
|---|---|---|---|---|
| `core_ntap` | n-tap (`nsd`) | `vtop` | M1, M2, MT, MD, MR and the four dummies, 116 gates of 20/2 µm | the core's n-well |
| `outer_ptap` | p-tap (`psd`) | `vss` | the same 116 gates | none |

The check finds the gates of the guarded sizes as diffusion under poly, a pFET's gate inside an n-well. A ring passes when all of the following hold:

- The tap with its implant and li over it forms a loop whose holes hold every guarded gate, and the layout holds exactly the table's count of them. A gap in the loop is measured up to 1 µm (`gap_um`), and a longer one reads as a missing ring.
- The longest stretch of the loop without a licon contact (`contact_gap_um`) is shorter than 0.51 µm, the room that one more contact takes at the kit's size and spacing (licon.1 and licon.2, 0.17 µm each). A contact missing from an array leaves exactly 0.51 µm.
- An n-tap ring lies on one n-well that also holds every guarded gate (`well`).
- The labels that the loop reaches through licon, li, mcon, the metals and their vias (`net`) are exactly the table's net. A via3 over the MIM top plate joins only the plate, not the metal 3 under it.

The check prints one line of figures a ring and one line for each failure. It exits with 1 when a ring fails, and with 2 when it cannot check a missing or unreadable GDS, a missing cell or layer, or an unreadable device table. In the `make test` run of 2026-12-25 it printed these figures:

| Ring | closed | gap_um | contacts | contact_gap_um | perimeter_um | devices_inside | well | net |
|---|---|---|---|---|---|---|---|---|
| `core_ntap` | 1 | 0 | 1782 | 0.2 | 439.88 | 116 of 116 | 1 | `vtop` |
| `outer_ptap` | 1 | 0 | 4089 | 0.23 | 532.08 | 116 of 116 | | `vss` |

The layout script prints the outer edge of each ring (171.48 µm × 48.46 µm and 174.68 µm × 91.36 µm) and the core's 58 columns, and `make test` compares both perimeters and the 2 × 58 gates with the check's figures. Its other cases draw small rings with KLayout, among them a gap of 0.34 µm and of 0.145 µm in each side, a contact gap of 0.505 µm and of 0.51 µm, a device outside the ring, one of two rings open, a ring on `vdd` and a ring tied to nothing.

The rows of the bars along x used to stop 0.3 µm inside the bars along y. On that layout the check measured 0.68 µm (`core_ntap`) and 0.75 µm (`outer_ptap`) without a contact at the corners, and found no `vtop` label, in a run of 2026-12-24. The present rings and the `vtop` label passed DRC, LVS (19 devices and 8 ports) and the extraction (2637 fF of wiring) in the `signoff run --only drc,lvs,pex` of 2026-12-24.

The fault `no_guard_ring` leaves the core's ring out of a copy of the layout script, and its command runs the check after `make layout`. In the `signoff run --only faults` of 2026-12-25 the check passed on the clean copy, and on the patched copy it printed `core_ntap: ring missing` and exited with 1, while `outer_ptap` passed.

### Drawing other sizes

`layout/ohmic_pair.tcl` holds the cell's device table and its placement. The drawing helpers, the core pattern, the mirror planner and the row planner are in `layout/helpers.tcl`, which every cell script sources. The planners need no Magic, so `make test` runs them in `tclsh`. It also draws changed tables, counts the gates of each size in the written GDS with KLayout's Python, and checks there that the core array and every mirror row are centred on x = 0 within the 5 nm grid.

When you change a unit count in the table, change the same `mult` in the schematic. The generator then draws the new count exactly, or it stops with an error that names the device and its count. It plans the core pattern, the pFET bias row, the folded stage row and the mirror rows before it creates the cell, so a table that these plans refuse writes no GDS and draws nothing. It also stops on a device in the table that no part of the layout draws.

| Devices | How the count is drawn | The generator stops when |
|---|---|---|
| M1, M2, MT, MD, MR | a quarter of each device's units on each side of both core rows | a count is not a multiple of 4, M1 and M2 differ, or the unit sizes differ |
| MN0, MNB | pairs on a shared drain, at most six pairs a row; MN0's pairs at the middle of the upper rows, taken from the mirror's middle outwards, and MNB in the rest | the mirror devices differ in size |
| MNF | rows of its own at the bottom, because its drain `nd` shares a track height with `iref` | |
| MNP | the left end of the last row | it has more than 12 units, or its `np` track would run into the `nd` track (11 units do) |
| MPL, MPD, MPB | one single-finger device for each unit, side by side between the row's two dummies, in the order MPL, MPD, MPB, each wired as the single unit is | the three differ in size, or the row pushes the folded stage past its limit |
| MC, MB, MK, MX | one single-finger device for each unit, side by side after MS, each wired as the single unit is | the folded stage row ends less than 1 µm left of the capacitor's top-plate tap |
| MS | one device at the first stage position, the only one whose drain reaches the `vdd` tap on m1 | its count is not 1 |
| MV | one device with one finger for each unit | its n-well comes within 0.13 µm of the folded stage's p-tap bar |
| CM | one plate of W × L | its count is not 1 (change W and L for another capacitance) |

The folded stage row follows the pFET bias row, so both rows share one limit, 1 µm short of the capacitor's top-plate tap. The generator places the capacitor's left edge 4 µm right of the `vb` trunk whatever its size, so the 37 × 37 µm plate leaves the limit where the 40 × 40 µm plate had it. On this table the stage row ends at −1.77 µm and its limit lies at 13.25 µm. The generator prints no end for a table that fits, so these figures come from its refusals of MPL at 3 units and MC at 7, whose rows end at 15.99 µm and 16.11 µm against that limit, as `tests/test_layout.py` requires and its run of 2026-12-24 met. A unit of MPL, MPD or MPB takes 8.88 µm and a unit of MC, MB, MK or MX 2.98 µm, so MPL is drawn at 2 units and refused at 3, and MC is drawn at 6 and refused at 7. MV is drawn at 12 fingers and refused at 13. A copy with 13 fingers, drawn with that check taken out, had the p-tap bar closer than 0.13 µm to the n-well in Magic's DRC (diff/tap.11).

MV's fingers match the schematic's `mult` in LVS. In the runs below, the extraction held one 20/0.25 µm device for each of MV's ten fingers, and LVS matched them, combined in parallel, with the schematic's `mult=10`.

An odd count leaves one finger at a row end, with a separate dummy beyond it: MNB's on the first row's left, MNF's on the last row's right, and MN0's on the free end nearest the middle. A bottom row with fewer than two pairs takes pairs of MNB, so that its gate bus reaches an `iref` trunk. Where the mirror ends above the capacitor, the outer ring runs under the capacitor instead. The generator also stops on a mirror row that does not fit 1 µm inside the p-taps (at W = 2 µm, L = 11 µm is drawn and L = 11.1 µm is refused) and on a gate bus that reaches no `iref` trunk.

A copy of the earlier 75 nA cell with the 40 × 40 µm capacitor, with MPL at 2 units in the table and `mult=2` in the schematic, passed DRC and LVS, with 19 devices and 8 ports matched, in the `signoff run --only drc,lvs` of 2026-12-24 on that copy. Its cell size stayed at 174.68 µm × 93.96 µm as Magic reports it (16,436 µm² in the GDS), because the stage row still ends inside its limit, at 7.11 µm. The same run on that cell's own table also passed both.

Three copies of the earlier 75 nA cell with the 40 × 40 µm capacitor, each with one count changed in both the table and the schematic, went through `make all` and a whole `signoff run` on 2026-12-24. Each passed DRC, LVS and the extraction. MNB sets the sinks' current, so the first two copies missed the ratio rows, as they should. The MN0 copy met them, and the spec rows that it failed are the rows of parts not built yet, as on the drawn cell.

| Count changed | Mirror rows | Cell size | DRC, LVS, PEX | Bias ratio (sinks), 26 points | Start-up time, 13 corners |
|---|---|---|---|---|---|
| MNB 16 in place of 33 | 3 | 174.7 µm × 95.2 µm | passed | 1.918 to 2.015 | 24.4 to 84.8 µs |
| MNB 41 in place of 33 | 5 | 174.7 µm × 100.0 µm | passed | 4.858 to 5.146 | 21.9 to 86.3 µs |
| MN0 8 in place of 4 | 5 | 174.7 µm × 100.0 µm | passed | 3.925 to 4.161 | 34.2 to 185.7 µs |

The fault runs of these copies judge nothing about the copies themselves. With MNB changed, the ratio rows failed without the fault too. With MN0 changed, the `no_startup` patch did not apply, because MN0's line is part of its context.

### Wire resistance

`signoff run` simulates the extraction with capacitance only, and its run of 2026-12-24 took 766 s. The RC extraction of this cell holds 39,495 resistors, 33,835 of them on `vss` and 4,120 on `vtop` (`make rc` of 2026-12-24). One operating point of the rail bench then took 7 s to 86 s, where the capacitance-only runs took at most 3 s. On the earlier 75 nA cell a linrange sweep did not finish within the bench's 300 s, so the whole run would not fit the 30-minute budget of CI. The row `plan:pex:rc` stays open for this.

`make rc` runs the rail rows on the RC extraction with `signoff sim` (`-D extraction=rc`). In its run of 2026-12-24, against the capacitance-only extraction of the `signoff run` of the same day, MR's V_SD moved by at most 0.001 mV, `vtop` by 0.01 mV, the tail share by 5·10⁻⁶ and I_b,sat/I_t by 1·10⁻⁵ at 25 of the 26 corner and common-mode points. At ss −40 °C 1.5 V and V_CM 0.15 V, MR's current read 0.022 nA (0.03 %) lower with wire resistance, so I_b,sat/I_t read 3.9252 against 3.9240 and MR's V_SD moved by 0.014 mV. That change lies within ngspice's default relative tolerance of 0.1 %, and the same corner at 1.8 V agreed to 1·10⁻⁵. The worst figures of `rail_headroom` and `rail_tail_share` were the same as with capacitance only (476.45 mV and 0.365), and `bias_ratio` spanned 3.925 to 4.161 against 3.924 to 4.161. The currents of the cell are below 1 µA, so the wiring drops only microvolts.

## Linear range

The testbench `xschem/tb_linrange.sch` measures the pair's transconductance over the input difference in both tail modes. It is drawn with CACE placeholders, and `make benches` converts its netlist into the plain deck `build/benches/linrange.spice` (Design review of the plan, DR7). The bench command `sim/benches/linrange.py` runs that deck on the netlist under test and prints the figures. On the extracted netlist it replaces the schematic's replica current by the sum of MR's units, found by their connections as in the rail bench.

| Source | Value | Role |
|---|---|---|
| Vvdd | `CACE{vdd}`, the corner's supply | `vdd` |
| Iref | `CACE{iref=37.5n}` | reference into `iref` |
| Vcm | `CACE{vcm=0.15}` | replica gate `vcm` |
| Vshift | 0 V (ohmic mode), −0.15 V (saturated mode) | input common mode `cmi` against `vcm` |
| Vd, Einp, Einn | −0.4 V to 0.4 V in 1 mV steps | `inp` = `cmi` + ΔV_in/2, `inn` = `cmi` − ΔV_in/2 |
| Voutp, Voutn | `CACE{vdrain=0}` | drains held |

The saturated mode lowers both inputs by 150 mV and keeps `vcm`, so `vtop` stays where the ohmic mode has it (DR11). The pair then carries far more than I_t, and MT saturates.

| Figure | Definition |
|---|---|
| I_out | I(`outn`) − I(`outp`) |
| G_m | dI_out/dΔV_in by central differences on the sweep grid |
| `v5_ohmic_mv`, `v5_saturated_mv` | V_5%: on each side of ΔV_in = 0, the input difference at which G_m falls below 95 % of its largest value over the sweep, interpolated linearly between the two grid points around the crossing (DR12); the lesser of the two sides. It is 0 when G_m(0) is already more than 5 % below the peak. |
| `v5_ratio` | V_5% of the ohmic mode over V_5% of the saturated mode |
| `ibsat_na` | I_b,sat, half the output swing of the saturated mode between the sweep's ends |
| `vl_ohmic_mv`, `vl_saturated_mv`, `vl_ratio` | V_L = I_b,sat/G_m(0) of each mode, and their ratio |
| `gm0_ohmic_ns`, `gm0_saturated_ns` | G_m(0) |
| `gm0_over_max_ohmic`, `gm0_over_max_saturated` | G_m(0)/G_m,max |
| `vtop_ohmic`, `vtop_saturated` | `vtop` at ΔV_in = 0 |
| `replica_drift_pct` | (largest − least)/mean of MR's current over the sweep, the greater of the two modes (DR1) |
| `it_na` | I_t, k times MR's current at ΔV_in = 0 of the saturated mode's sweep, with k the W/L of one input device over MR's, read from the netlist |
| `tail_ratio` | `ibsat_na` over `it_na`, the I_b,sat/I_t of the analysis (DR8) |
| `v5_holds` | 1 when `v5_ratio` meets the `min` of the specification's `v5_ratio` row, read from `signoff/ohmic_amp.limits.toml`, and 0 otherwise |

A sweep file with a missing, cut, garbled or non-finite line, a sweep that does not reach −0.4 V and +0.4 V within half a step, a sweep without a point at 0 V, or a G_m that stays within 5 % to the end of the sweep stops the bench with an error. The bench deletes the sweep files of an earlier run before it starts ngspice, so a run that writes none fails. A parameter that the signoff header sets replaces the deck's default, whichever place it takes on a `.param` card with several names.

### Results

Four rows use the bench on the extracted cell at all 13 corners: the specification's `v5_ratio` (at least 3) at the bench's own common mode, the floor of 0.15 V (DR3), and the project rows `v5_ratio_high_cm` (at least 3, V_CM = 0.4 V), `replica_drift` (at most 2 %, 0.15 V) and `replica_drift_high_cm` (at most 2 %, 0.4 V). All were met in the `signoff run` of 2026-12-24, with the figures below. The rows `tail_ratio` and `tail_ratio_high_cm` read the same runs. The mismatch rows `tail_ratio_spread` and `v5_yield` share their own samples (see Tail ratio and Yield under mismatch).

A row of this bench without `at` runs at the deck's own common mode, 0.15 V, and shares its runs with `v5_ratio`. A row written with `at = {vcm = [0.15]}` would simulate every corner a second time, so the rows at the floor leave `at` out, and `tests/test_config.py` fails on a linrange row that writes out the deck's default.

| Corner | Ratio, V_CM 0.15 V | V_5% ohmic (mV) | V_5% saturated (mV) | G_m(0)/G_m,max ohmic | Ratio, V_CM 0.4 V | V_5% ohmic (mV) | V_5% saturated (mV) | G_m(0)/G_m,max ohmic |
|---|---|---|---|---|---|---|---|---|
| tt 27 °C 1.8 V | 4.62 | 106.7 | 23.1 | 1.000 | 4.99 | 115.6 | 23.2 | 1.000 |
| tt −40 °C 1.5 V | 5.45 | 120.4 | 22.1 | 0.981 | 5.70 | 126.0 | 22.1 | 0.973 |
| tt −40 °C 1.8 V | 5.45 | 120.4 | 22.1 | 0.981 | 5.70 | 126.0 | 22.1 | 0.973 |
| tt 85 °C 1.5 V | 5.42 | 125.1 | 23.1 | 0.999 | 5.74 | 133.1 | 23.2 | 0.996 |
| tt 85 °C 1.8 V | 5.42 | 125.1 | 23.1 | 0.999 | 5.74 | 133.0 | 23.2 | 0.996 |
| ss −40 °C 1.5 V | 5.44 | 120.2 | 22.1 | 0.982 | 5.69 | 125.8 | 22.1 | 0.973 |
| ss −40 °C 1.8 V | 5.44 | 120.2 | 22.1 | 0.982 | 5.69 | 125.8 | 22.1 | 0.973 |
| ss 85 °C 1.5 V | 5.39 | 124.7 | 23.1 | 1.000 | 5.72 | 132.8 | 23.2 | 0.997 |
| ss 85 °C 1.8 V | 5.39 | 124.7 | 23.1 | 1.000 | 5.72 | 132.7 | 23.2 | 0.997 |
| ff −40 °C 1.5 V | 5.46 | 120.5 | 22.1 | 0.981 | 5.70 | 126.1 | 22.1 | 0.972 |
| ff −40 °C 1.8 V | 5.46 | 120.5 | 22.1 | 0.981 | 5.70 | 126.1 | 22.1 | 0.973 |
| ff 85 °C 1.5 V | 5.44 | 125.5 | 23.1 | 0.999 | 5.76 | 133.4 | 23.2 | 0.996 |
| ff 85 °C 1.8 V | 5.44 | 125.4 | 23.1 | 0.999 | 5.76 | 133.3 | 23.2 | 0.996 |

The saturated mode's G_m(0)/G_m,max is 1.000 at every corner. Over the same runs:

| Figure | V_CM 0.15 V | V_CM 0.4 V |
|---|---|---|
| V_L ohmic | 216.3 mV (ss −40 °C 1.5 V) to 245.7 mV (ff 85 °C 1.5 V) | 222.7 mV to 251.7 mV |
| V_L saturated | 92.9 mV (ff −40 °C 1.5 V) to 96.6 mV (ss 85 °C 1.5 V) | 93.1 mV to 97.0 mV |
| V_L ratio | 2.33 (ss −40 °C 1.5 V) to 2.55 (ff 85 °C 1.5 V) | 2.39 to 2.60 |
| I_b,sat | 285.1 nA to 294.5 nA | 296.0 nA to 304.2 nA |
| G_m(0) ohmic | 1197 nS (ss 85 °C 1.5 V) to 1321 nS (ff −40 °C 1.8 V) | 1207 nS to 1332 nS |
| `vtop` ohmic minus saturated | at most 0.01 mV | at most 0.01 mV |
| Replica drift | at most 0.188 % (ff 85 °C 1.5 V) | at most 0.486 % (ff 85 °C 1.5 V) |

The V_L ratio is 2.3 to 2.6 rather than the 3 of the weak-inversion closed form, because the saturated mode runs the pair at about three times the ohmic mode's density, where its effective κ is lower (the plan's section on κ_eff). V_5% gains more than V_L: the ratio is 4.6 to 5.8 against 5.4 in weak inversion.

At −40 °C, G_m of the ohmic mode peaks slightly away from zero. G_m(0)/G_m,max is 0.981 to 0.982 at V_CM = 0.15 V and 0.972 to 0.973 at 0.4 V, so the cell stands 2.2 % to 3.2 % above the line at which V_5% collapses to 0. At 27 °C and 85 °C it is 0.996 or more. The next two sections give the edge of that collapse and the yield under mismatch.

The fault `tail_width_x4` makes MT four times as wide in the schematic and the layout and leaves MD alone, so I_b,sat/I_t is about 16. In the same run its V_5% ratio was 0 at all 13 corners, because G_m(0) lies far below the peak.

### Flatness edge

At −40 °C the pair runs in moderate inversion, and G_m(0) of the ohmic mode falls 5 % below the peak of G_m at a tail ratio well under the weak-inversion figure of 5.15 (DR18). A mismatch sample whose ratio lies above that edge loses its V_5% altogether.

`make edge` measures the edge on the extracted cell. `sim/edge.py` writes a copy of the netlist in which every unit of MNB is widened by a factor f, in steps of 0.02, runs the linrange bench at each step, and interpolates the tail ratio at which G_m(0)/G_m,max of the ohmic mode crosses 0.95. Its generated report, [ohmic_pair_edge.md](ohmic_pair_edge.md), holds every point: the six −40 °C corners at V_CM of 0.15 V and 0.4 V, and tt 27 °C and tt, ss and ff 85 °C at 1.8 V and 0.4 V.

The pair's density was set from two runs of the study on the same extracted netlist, `make edge` and `sim/edge.py --iref 75n`, both of 2026-12-24. The density is that of one side of the pair at balance, (I_t/2)/(W/L).

| iref | Pair density | Edge at −40 °C | Design ratio at −40 °C | Least margin at −40 °C | Edge at 27 °C and 85 °C |
|---|---|---|---|---|---|
| 75 nA (the first cell) | 0.47 nA per square | 3.990 to 3.999 | 3.828 to 3.986 | +0.3 % (ff 1.8 V, V_CM 0.4 V) | 4.946 to 4.951 |
| 37.5 nA (this cell) | 0.23 nA per square | 4.306 to 4.318 | 3.832 to 3.996 | +8.0 % (ff 1.5 V, V_CM 0.4 V) | 4.905 to 5.103 |

The margin is the edge over the design ratio, less 1, and it must cover 4 σ of the ratio's mismatch. The tail ratio's spread over 40 samples is at most 1.37 % (`tail_ratio_spread` in the `signoff run` of 2026-12-24), so 4 σ is 5.5 %. This cell keeps 8.0 % to 8.2 % at V_CM 0.4 V and 12.2 % to 12.4 % at 0.15 V at every −40 °C corner. At −40 °C the edge hardly moves with process or supply, so the margin follows the design ratio, which rises by about 0.15 from the bottom to the top of the common-mode range.

The density was lowered by the current and not by the width, so the cell keeps its area (DR20). Halving I_t also halves G_m1 and with it the amplifier's C_c (see Use in ohmic_amp). It halves the current that slews the Miller capacitor CM at start-up too, so CM was made smaller. These variants were tried on 2026-12-24, with the startup bench (`signoff sim`) and the rail step probe (`make probes`) on the extracted netlist of each. Only the last is kept in the project.

| Attempt | iref | CM | Slowest start-up (µs) | Rail step undershoot, extracted | Outcome |
|---|---|---|---|---|---|
| first cell | 75 nA | 40 × 40 µm | 85.3 | at most 0.191 | least edge margin +0.3 % at −40 °C, 28 of 40 samples keep their V_5% (see Yield under mismatch) |
| 1 | 37.5 nA | 40 × 40 µm | 197.75 | at most 0.227 | 1 % inside the 200 µs row |
| 2 | 37.5 nA | 34 × 34 µm | 141 (schematic) | at most 0.317 | the rail loop rings longer |
| 3, this cell | 37.5 nA | 37 × 37 µm | 173.75 | at most 0.264 | kept |

The rail loop's damping is set by CM against the capacitance of `vtop`, which holds the core's n-well, so a smaller CM at the same current rings more. A wider pair at 75 nA would have kept CM and the start-up time, at about 5,000 µm² more area (Design review of the plan, DR20).

In weak inversion the edge should approach the closed form's 5.15. `make test` runs the study on the schematic at tt 27 °C 1.8 V with `iref` at 0.375 nA, a hundredth of the design, and asks for 5.15 within 5 %. Its run of 2026-12-24 gave 4.87, 5.5 % low, so the case is kept as a listed miss. In a run of one lone pFET on 2026-12-24, which the project does not keep, the device carried about 5 % more at 10 mV of V_SD than the weak-inversion law I_sat·(1 − e^(−V_SD/U_T)) gives, so the ohmic tail acts as a larger ratio than it is drawn. A second test of the same run holds the edge above the design ratio there (4.14) and between the last step that holds and the first that fails, and that test passes.

### Yield under mismatch

The project row `v5_yield` runs 40 mismatch samples at ss −40 °C 1.5 V and 1.8 V, each at V_CM 0.15 V and 0.4 V. Each sample is one run of the linrange deck, so both tail modes see the same mismatch. The bench prints `v5_holds`, which is 1 when the sample's V_5% ratio meets the specification's `v5_ratio` bound and 0 otherwise. It reads that bound from the `v5_ratio` row of `signoff/ohmic_amp.limits.toml` and never types it. The row asks for a mean of at least 0.95, 38 of 40 samples, at each of the four points. The row `tail_ratio_spread` takes the same samples, so the runs are shared.

| Corner | V_CM (V) | Samples that hold | Least V_5% ratio | Least G_m(0)/G_m,max ohmic | Tail ratio, least to greatest |
|---|---|---|---|---|---|
| ss −40 °C 1.5 V | 0.15 | 40 of 40 | 5.27 | 0.974 | 3.736 to 3.920 |
| ss −40 °C 1.5 V | 0.4 | 40 of 40 | 5.53 | 0.964 | 3.878 to 4.072 |
| ss −40 °C 1.8 V | 0.15 | 40 of 40 | 5.27 | 0.974 | 3.737 to 3.922 |
| ss −40 °C 1.8 V | 0.4 | 40 of 40 | 5.53 | 0.964 | 3.879 to 4.073 |

These are the figures of the `signoff run` of 2026-12-24, in which `v5_yield` was met. The first cell, with `iref` at 75 nA, kept its V_5% in 28 of 40 samples at ss −40 °C 1.8 V and V_CM 0.4 V, with a median G_m(0)/G_m,max of 0.952 (`signoff sim` of the linrange bench with `--samples 40 --at iref=75n` on the extracted cell, 2026-12-24). The 40 mismatch samples with the two new rows take 160 runs of the deck, and the whole `signoff run` took 766 s on two cores.

### Checks

`make test` checks the measurement on synthetic curves written from `tests/cases/linrange/curves.toml`:

| Case | Expected |
|---|---|
| tanh(aΔV_in/2), a = 20 V⁻¹, 1 mV grid | V_5% = 2·atanh(√0.05)/a = 22.75 mV, within 0.1 % |
| the same on a 4 mV grid | within 1 % (the grid point past the crossing alone misses by more) |
| the ohmic closed form at β = 2 against the tanh | V_5% = 1.235·2/a and 0.2275·2/a, ratio 5.43; V_L = 6/a and 2/a, ratio 3 |
| the tanh shifted by +5 mV and by −5 mV | the nearer crossing, 17.75 mV, in both orders |
| a dip of G_m to 0.949 and to 0.951 of the peak at +40 mV and at −40 mV | the dip's crossing (39.1 mV) at 0.949, the tanh's 91.0 mV at 0.951 |
| the ohmic closed form with G_m(0)/G_m,max of 0.949 and 0.951 | 0 and a positive V_5% |
| β = 4 | V_5% = 0, ratio 0 |
| a replica current that rises by 3 % over the sweep, in either mode | drift 2.96 % |
| an output offset of 30 nA and a `vtop` that rises 0.5 V per volt of sweep | the same half swing and G_m(0) as without, `vtop` read at ΔV_in = 0 |
| a replica current that rises by 3 % over the sweep, as the saturated or the ohmic mode, k = 2 | I_t from the saturated mode at ΔV_in = 0, in both orders |
| an end 0.49 step short of ±0.4 V, and 0.51 step short, at each end; a sweep from −0.4 V to +0.05 V | the first passes, the others fail |
| cut, garbled, non-finite, falling, short and headerless files, no point at 0 V, a G_m within 5 % to both ends, k of 0, −1 or NaN | an error |
| a stand-in ngspice that exits 0 and writes no sweep beside the last run's files, and one that prints `Error:` and exits 0 | an error |
| a V_5% ratio of 3.0001, 3 and 2.9999 against a bound of 3 | 1, 1 and 0 |
| a non-finite ratio or bound; a limits file that is missing or garbled, lacks the `v5_ratio` row, holds it twice, or gives its `min` as text, NaN or not at all | an error, and a run that measured its sweeps still fails |

It also runs the bench on the schematic netlist at tt 27 °C 1.8 V and compares G_m(0) from the sweep with an ac analysis at ΔV_in = 0 of the same circuit, within 0.5 %. In its run of 2026-12-24 (`pytest -s`) the sweep gave 1301.8 nS (ohmic) and 3104.5 nS (saturated), and the ac analysis 1301.8 nS and 3104.3 nS. The converted deck also runs with `signoff sim signoff/ohmic_amp.toml linrange --corner tt_27_1v8 --schematic`, which gave a ratio of 4.624 at V_CM = 0.15 V on 2026-12-24.

### Prediction

`probias predict` predicts these sweeps from the schematic's unit counts, the bench's conditions and device tables swept at each corner, and compares them with the linrange bench on the extracted cell (see predict in the user guide of `probias`). The specification's rows `prediction_gm`, `prediction_vl` and `prediction_v5` hold each error at 15 % or less. In the `make predict` run of 2026-12-24, at V_CM 0.15 V, the greatest errors over the 13 corners were 1.25 % for the G_m curve, 0.16 % for V_L and 0.61 % for V_5%, and the cell's tail ratio lay within 0.2 % of the predicted one at every corner ([ohmic_pair_predict.md](ohmic_pair_predict.md)). The project rows `prediction_gm_high_cm`, `prediction_vl_high_cm` and `prediction_v5_high_cm` hold the same errors at V_CM 0.4 V, where the same run gave at most 2.33 %, 0.15 % and 0.55 %.

## Use in ohmic_amp

The amplifier's first stage is this cell, so its G_m(0) in the ohmic mode is G_m1, and the amplifier's unity-gain bandwidth is G_m1/(2π·C_c), with C_c the sum of the Miller capacitors. The plan sizes the bandwidth for 130 kHz at 85 °C, where the subthreshold G_m is least for a fixed bias, with the high capacitor corner.

| Quantity | First cell (`iref` 75 nA) | This cell (`iref` 37.5 nA) |
|---|---|---|
| I_t | about 149 nA | 74.2 nA at 85 °C |
| Least G_m1 | 2307 nS, least of the 13 corners | 1197 nS (ss 85 °C 1.5 V, V_CM 0.15 V), least of the 13 corners |
| C_c for 130 kHz at the least G_m1 | 2.82 pF | 1.47 pF |
| C_c drawn at the nominal 2 fF/µm² | | about 1.31 pF, about 660 µm² |

The figures of this cell are from the `signoff run` of 2026-12-24 (`gm0_ohmic_ns` and `it_na` of the linrange bench). The ss corners take the kit's high capacitor model, 2.23 fF/µm² in place of 2 fF/µm², so the drawn C_c is the 1.47 pF at that corner divided by 1.115. The closed form (2/3)·κ·I_t/U_T, with κ = 0.753 from the weak-inversion fit of pfet_01v8 at L = 2 µm and 85 °C (`data/fits.csv`) and U_T = kT/q = 30.9 mV, gives 1.21 µS, within 1 % of the simulated G_m1. The first cell's figures are from its `signoff run` of 2026-12-24, and match the plan's budget of about 2.8 pF. The sizing of the amplifier (`probias size`) is not built yet and is to take G_m1 from this cell.

The pair rail of the budget falls from about 0.9 µA to 0.51 µA at tt 27 °C 1.8 V (the supply current without `iref` in `make op` of 2026-12-24), and the amplifier mirrors 37.5 nA from `ibias` into `iref`.
