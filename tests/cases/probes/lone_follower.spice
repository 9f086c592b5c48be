* lone devices at the node voltages of the plain follower probe
* Second simulation for plain_fvf: MR and MT of the probe's sizes, biased at the
* voltages it printed, beside one unit of the nFET mirror that sinks MR.

.include corner.spice
.param vtop=1 vb=0.3 vs=1 vsd_mr=0.1 vcm=0.25 iref_value=75n

XMR ng g vtop vtop sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 m=2
XMT vs vb vtop vtop sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 m=32
XMN0 iref iref 0 0 sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 m=4
XMNR ng iref 0 0 sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 m=1
vvtop vtop 0 {vtop}
vg g 0 {vcm}
vvb vb 0 {vb}
vvs vs 0 {vs}
vng ng 0 {vtop - vsd_mr}
iref 0 iref {iref_value}

.control
op
echo "i_replica = $&@m.xmr.msky130_fd_pr__pfet_01v8[id]"
echo "i_sink = $&@m.xmnr.msky130_fd_pr__nfet_01v8[id]"
echo "i_tail = $&@m.xmt.msky130_fd_pr__pfet_01v8[id]"
.endc

.end
