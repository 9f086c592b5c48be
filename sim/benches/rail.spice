* ohmic_pair rail driver headroom
.param vcm=0.3 iref_value=75n

xdut vdd vss inp inn vcmin outp outn iref ohmic_pair
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref {iref_value}
vcmin vcmin 0 {vcm}
vinp inp 0 {vcm}
vinn inn 0 {vcm}
voutp outp 0 0
voutn outn 0 0

.control
op
let mr_vsd_mv = 1000 * (v(xdut.vtop) - v(xdut.nd))
let tail_share = (i(voutp) + i(voutn)) / (33 / 4 * 75n)
echo "mr_vsd_mv = $&mr_vsd_mv"
echo "tail_share = $&tail_share"
echo "vtop = $&v(xdut.vtop)"
.endc

.end
