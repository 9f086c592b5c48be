* flat cell in the form Magic extracts, drains and sources in either order
* X13 to X15 are dummies across a group's drain and source with the gate elsewhere
.subckt ohmic_pair vdd vss inp inn vcm outp outn iref
X0 vb iref vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=8
X1 vss iref vb vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=8
X2 nd vcm vtop vtop sky130_fd_pr__pfet_01v8 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=2
X3 vtop vcm nd vtop sky130_fd_pr__pfet_01v8 ad=5.8 pd=40.58
+ as=5.8 ps=40.58 w=20 l=2
X4 vs inp outp vtop sky130_fd_pr__pfet_01v8 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=2
X5 outp inp vs vtop sky130_fd_pr__pfet_01v8 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=2
X6 outp inp vs vtop sky130_fd_pr__pfet_01v8 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=2
X7 outp inp vs vtop sky130_fd_pr__pfet_01v8 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=2
X8 vtop vtop vtop vtop sky130_fd_pr__pfet_01v8 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=2
X9 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=8
X10 nd iref vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=8
X11 ng vtop sky130_fd_pr__cap_mim_m3_1 w=40 l=40
X12 vss iref iref vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=8
X13 nd vtop vtop vtop sky130_fd_pr__pfet_01v8 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=2
X14 vb vss vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=8
X15 outp vs vs vtop sky130_fd_pr__pfet_01v8 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=2
Cw0 inn inp 5.38599e-15
.ends
