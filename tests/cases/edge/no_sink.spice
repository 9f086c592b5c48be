* flat cell whose nFETs on iref all drain into other nets
.subckt ohmic_pair vdd vss inp inn vcm outp outn iref
X0 nd iref vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=8
X1 vss iref iref vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=8
X2 vb vss vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=8
X3 vb vb vtop vtop sky130_fd_pr__pfet_01v8 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=2
.ends
