* flat cell with a sink unit of zero width
.subckt ohmic_pair vdd vss inp inn vcm outp outn iref
X0 vb iref vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=0 l=8
.ends
