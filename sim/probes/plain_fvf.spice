* plain flipped voltage follower probe
* Same pair, tail and rail driver as ohmic_pair, but the replica drain drives
* the gate of MV directly, as in the first plan, with one mirror unit as its sink.
* MV is 20/1 um, the size first tried for the plain follower.

.include corner.spice
.param vcm=0.25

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

xdut vdd vss inp inn vcm outp outn iref plain_fvf
.include $ROOT/sim/pair_frame.spice

.control
op

* tail current over the design I_b,sat, MNB's units of iref over MN0's
let ibsat_design = @m.xdut.xmnb.msky130_fd_pr__nfet_01v8[m] / @m.xdut.xmn0.msky130_fd_pr__nfet_01v8[m] * @iref[dc]
let mr_vsd_mv = 1000 * (v(xdut.vtop) - v(xdut.ng))
let tail_share = (i(voutp) + i(voutn)) / ibsat_design
echo "vtop = $&v(xdut.vtop)"
echo "vb = $&v(xdut.vb)"
echo "vs = $&v(xdut.vs)"
echo "mr_vsd_mv = $&mr_vsd_mv"
echo "tail_share = $&tail_share"
.endc

.end
