* plain flipped voltage follower probe
* Same pair, tail and rail driver as ohmic_pair, but the replica drain drives
* the gate of MV directly, as in the first plan, with one mirror unit as its sink.
* MV is 20/1 um, the size first tried for the plain follower.

.include corner.spice

.subckt plain_fvf vdd vss inp inn vcm outp outn iref
XM1 outp inp vs vtop sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 m=16
XM2 outn inn vs vtop sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 m=16
XMT vs vb vtop vtop sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 m=32
XMD vb vb vtop vtop sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 m=32
XMR ng vcm vtop vtop sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 m=2
XMV vtop ng vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 m=1
XMN0 iref iref vss vss sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 m=4
XMNR ng iref vss vss sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 m=1
XMNB vb iref vss vss sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 m=33
.ends

xdut vdd 0 inp inn vcm outp outn iref plain_fvf
vdd vdd 0 {vdd}
iref vdd iref 75n
vcm vcm 0 0.25
vinp inp 0 0.25
vinn inn 0 0.25
voutp outp 0 0
voutn outn 0 0

.control
op
let mr_vsd_mv = 1000 * (v(xdut.vtop) - v(xdut.ng))
let tail_share = (i(voutp) + i(voutn)) / (33 / 4 * 75n)
echo "vtop = $&v(xdut.vtop)"
echo "mr_vsd_mv = $&mr_vsd_mv"
echo "tail_share = $&tail_share"
.endc

.end
