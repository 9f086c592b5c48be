* rail impedance at vtop
* Second simulation for the rail step probe: the small-signal impedance seen
* by a current into vtop, with the bias of the step probe.

.include corner.spice
.include ohmic_pair.spice
.param vcm=0.3

xdut vdd vss inp inn vcm outp outn iref ohmic_pair
.include $ROOT/sim/pair_frame.spice
iac 0 xdut.vtop dc 0 ac 1

.control
ac dec 50 100 100meg
let impedance = abs(v(xdut.vtop))
meas ac impedance_max max impedance
echo "impedance_max = $&impedance_max"
.endc

.end
