* flat cell with a sink unit that gives W twice, once on its continuation line
.subckt ohmic_pair vdd vss inp inn vcm outp outn iref
X0 vb iref vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=8
+ w=3
.ends
