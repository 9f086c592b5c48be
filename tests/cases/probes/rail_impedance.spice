* rail impedance at vtop
* Second simulation for the rail step probe: the small-signal impedance seen
* by a current into vtop, with the bias of the step probe.

.include corner.spice
.include ohmic_pair.spice

xdut vdd 0 inp inn vcm outp outn iref ohmic_pair
vdd vdd 0 {vdd}
iref vdd iref 75n
vcm vcm 0 0.3
vinp inp 0 0.3
vinn inn 0 0.3
voutp outp 0 0
voutn outn 0 0
iac 0 xdut.vtop dc 0 ac 1

.control
ac dec 50 100 100meg
let impedance = abs(v(xdut.vtop))
meas ac impedance_max max impedance
echo "impedance_max = $&impedance_max"
.endc

.end
