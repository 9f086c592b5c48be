* two cards whose multipliers sit on continuation lines, as xschem writes them
XM1 outp inp vs vtop sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' sa=0 sb=0 sd=0 mult=16 m=16
XMR nd vcm vtop vtop sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' sa=0 sb=0 sd=0 mult=2 m=2
