* ohmic_pair rail driver headroom
* vcm and the tail's share come from sim/benches/rail.py

xdut vdd vss inp inn vcm outp outn iref ohmic_pair
.include $ROOT/sim/pair_frame.spice

.control
op
let mr_vsd_mv = 1000 * (v(xdut.vtop) - v(xdut.nd))
echo "mr_vsd_mv = $&mr_vsd_mv"
echo "vtop = $&v(xdut.vtop)"
.endc

.end
