* rail loop step response
* A 50 nA step into vtop at 10 us; the settling shows the damping of the
* MR, MC, MV loop with the Miller capacitor CM in place.

.include corner.spice
.include ohmic_pair.spice
.param vcm=0.3

xdut vdd vss inp inn vcm outp outn iref ohmic_pair
.include $ROOT/sim/pair_frame.spice
istep 0 xdut.vtop pulse(0 50n 10u 10n 10n 20u 100u)

.control
tran 5n 30u
meas tran vtop_before find v(xdut.vtop) at=9.9u
meas tran vtop_peak max v(xdut.vtop) from=10u to=30u
meas tran vtop_end find v(xdut.vtop) at=29.9u
meas tran vtop_dip min v(xdut.vtop) from=11u to=30u
let peak_mv = 1000 * (vtop_peak - vtop_end)
let undershoot_ratio = (vtop_end - vtop_dip) / (vtop_peak - vtop_end)
let settle_mv = 1000 * (vtop_end - vtop_before)
echo "peak_excursion_mv = $&peak_mv"
echo "undershoot_ratio = $&undershoot_ratio"
echo "settle_mv = $&settle_mv"
wrdata rail_step_vtop.txt v(xdut.vtop)
.endc

.end
