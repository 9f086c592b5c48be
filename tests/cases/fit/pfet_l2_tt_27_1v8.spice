* probias fit sweep: pfet_01v8 W=20 L=2 at tt_27_1v8
.lib $PDK_ROOT/$PDK/libs.tech/combined/sky130.lib.spice tt
.temp 27
.options abstol=1e-18 reltol=1e-6
vbulk b 0 dc 0
vsource s 0 dc 0
vsense s si dc 0
vgate g 0 dc 0
vdrain d s dc -0.9
XM d g si b sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 m=10
.control
set wr_singlescale
set wr_vecnames
dc vgate 0.6 -1.8 -0.002
let base = i(vsense)
alter vsource dc=-0.02
dc vgate 0.6 -1.8 -0.002
let shifted = i(vsense)
wrdata sweep.txt dc1.base shifted
.endc
.end
