* flat cell with the sink's units in the forms Magic and xschem write
* X0 to X4 and XMNB are sink units: drain and source in either order, W on a
* continuation line with and without a space after the '+', nets split by rc
* extraction, and an xschem card whose expressions name W
* X10, X12, X13 and X14 share the sink's gate or its ends but are no sink units
.subckt ohmic_pair vdd vss inp inn vcm outp outn iref
X0 vb iref vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=8
X1 vss iref vb vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=8
X2 vb iref vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29
+ as=0.29 ps=2.29 w=2 l=8
X3 vss iref vb vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29
+w=2 l=8
X4 vb__1 iref__2 vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 W=4 l=8
XMNB vb iref vss vss sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=33 m=33
X5 nd vcm vtop vtop sky130_fd_pr__pfet_01v8 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=2
X6 vb vb vtop vtop sky130_fd_pr__pfet_01v8 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=2
X7 vs vb vtop vtop sky130_fd_pr__pfet_01v8 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=2
X8 outp inp vs vtop sky130_fd_pr__pfet_01v8 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=2
X9 vs inn outn vtop sky130_fd_pr__pfet_01v8 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=2
X10 nd iref vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=8
X11 ng vtop sky130_fd_pr__cap_mim_m3_1 w=34 l=34
X12 vss iref iref vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=8
X13 vb vss vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=8
X14 vb iref vss vtop sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=8
* X15 vb iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8
Cw0 vb iref 2.1e-15
.ends
