v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pFET core, n-well on vtop} 560 -1040 0 0 0.4 0.4 {}
T {rail driver} 1120 -1180 0 0 0.4 0.4 {}
T {rail loop compensation, Miller} 1500 -860 0 0 0.4 0.4 {}
T {start-up} 620 -400 0 0 0.4 0.4 {}
T {pFET sources, n-well on vdd} 240 -640 0 0 0.4 0.4 {}
T {folded common-gate stage} 1000 -640 0 0 0.4 0.4 {}
T {nFET mirror from iref} 40 20 0 0 0.4 0.4 {}
N 400 -960 440 -960 {lab=vtop}
N 440 -960 720 -960 {lab=vtop}
N 720 -960 1020 -960 {lab=vtop}
N 1020 -960 1220 -960 {lab=vtop}
N 440 -960 440 -910 {lab=vtop}
N 720 -960 720 -910 {lab=vtop}
N 1020 -960 1020 -910 {lab=vtop}
N 1220 -1030 1220 -960 {lab=vtop}
N 1220 -1130 1220 -1090 {lab=vdd}
N 1190 -1060 1220 -1060 {lab=vdd}
N 410 -880 440 -880 {lab=vtop}
N 720 -880 750 -880 {lab=vtop}
N 1020 -880 1050 -880 {lab=vtop}
N 600 -740 630 -740 {lab=vtop}
N 810 -740 840 -740 {lab=vtop}
N 480 -880 540 -880 {lab=vb}
N 540 -880 680 -880 {lab=vb}
N 440 -850 440 -820 {lab=vb}
N 440 -820 540 -820 {lab=vb}
N 540 -880 540 -820 {lab=vb}
N 440 -820 440 -790 {lab=vb}
N 720 -850 720 -800 {lab=vs}
N 600 -800 720 -800 {lab=vs}
N 720 -800 840 -800 {lab=vs}
N 600 -800 600 -770 {lab=vs}
N 840 -800 840 -770 {lab=vs}
N 530 -740 560 -740 {lab=inp}
N 880 -740 910 -740 {lab=inn}
N 600 -710 600 -670 {lab=outp}
N 840 -710 840 -670 {lab=outn}
N 950 -880 980 -880 {lab=vcm}
N 1020 -850 1020 -810 {lab=nd}
N 1260 -1060 1460 -1060 {lab=ng}
N 1460 -1060 1460 -760 {lab=ng}
N 240 -540 280 -540 {lab=vdd}
N 280 -540 520 -540 {lab=vdd}
N 280 -540 280 -490 {lab=vdd}
N 520 -540 520 -490 {lab=vdd}
N 250 -460 280 -460 {lab=vdd}
N 520 -460 550 -460 {lab=vdd}
N 1320 -460 1350 -460 {lab=vdd}
N 1320 -530 1320 -490 {lab=vdd}
N 320 -460 340 -460 {lab=vbp}
N 340 -460 480 -460 {lab=vbp}
N 280 -430 280 -400 {lab=vbp}
N 280 -400 340 -400 {lab=vbp}
N 340 -460 340 -400 {lab=vbp}
N 250 -400 280 -400 {lab=vbp}
N 1250 -460 1280 -460 {lab=vbp}
N 520 -430 520 -400 {lab=vbn}
N 520 -400 520 -370 {lab=vbn}
N 460 -340 480 -340 {lab=vbn}
N 460 -400 460 -340 {lab=vbn}
N 460 -400 520 -400 {lab=vbn}
N 520 -400 560 -400 {lab=vbn}
N 520 -310 520 -290 {lab=nx}
N 520 -290 520 -270 {lab=nx}
N 460 -240 480 -240 {lab=nx}
N 460 -290 460 -240 {lab=nx}
N 460 -290 520 -290 {lab=nx}
N 520 -290 560 -290 {lab=nx}
N 520 -340 550 -340 {lab=vss}
N 520 -240 550 -240 {lab=vss}
N 520 -210 520 -190 {lab=vss}
N 1320 -430 1320 -400 {lab=ng}
N 1320 -400 1320 -370 {lab=ng}
N 1320 -400 1460 -400 {lab=ng}
N 1460 -760 1460 -400 {lab=ng}
N 1250 -340 1280 -340 {lab=vbn}
N 1320 -340 1350 -340 {lab=vss}
N 60 -80 80 -80 {lab=iref}
N 60 -140 60 -80 {lab=iref}
N 220 -80 240 -80 {lab=iref}
N 220 -140 220 -80 {lab=iref}
N 760 -80 780 -80 {lab=iref}
N 760 -140 760 -80 {lab=iref}
N 1260 -80 1280 -80 {lab=iref}
N 1260 -140 1260 -80 {lab=iref}
N 60 -140 120 -140 {lab=iref}
N 120 -140 220 -140 {lab=iref}
N 220 -140 760 -140 {lab=iref}
N 760 -140 1260 -140 {lab=iref}
N 120 -140 120 -110 {lab=iref}
N 120 -180 120 -140 {lab=iref}
N 280 -400 280 -370 {lab=vbp}
N 210 -340 240 -340 {lab=vbn}
N 280 -340 310 -340 {lab=vss}
N 280 -310 280 -260 {lab=np}
N 280 -260 280 -110 {lab=np}
N 280 -260 310 -260 {lab=np}
N 1320 -310 1320 -280 {lab=nd}
N 1320 -280 1320 -110 {lab=nd}
N 1320 -280 1360 -280 {lab=nd}
N 80 -20 120 -20 {lab=vss}
N 120 -20 280 -20 {lab=vss}
N 280 -20 820 -20 {lab=vss}
N 820 -20 1320 -20 {lab=vss}
N 120 -50 120 -20 {lab=vss}
N 120 -80 150 -80 {lab=vss}
N 280 -50 280 -20 {lab=vss}
N 280 -80 310 -80 {lab=vss}
N 820 -50 820 -20 {lab=vss}
N 820 -80 850 -80 {lab=vss}
N 1320 -50 1320 -20 {lab=vss}
N 1320 -80 1350 -80 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 460 -880 0 1 {name=MD
L=2
W=20
nf=1
mult=32
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 700 -880 0 0 {name=MT
L=2
W=20
nf=1
mult=32
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -880 0 0 {name=MR
L=2
W=20
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 580 -740 0 0 {name=M1
L=2
W=20
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 860 -740 0 1 {name=M2
L=2
W=20
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -1060 0 1 {name=MV
L=0.25
W=20
nf=1
mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 300 -460 0 1 {name=MPD
L=8
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 500 -460 0 0 {name=MPB
L=8
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -460 0 0 {name=MPL
L=8
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 500 -340 0 0 {name=MB
L=1
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 500 -240 0 0 {name=MX
L=1
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -340 0 0 {name=MC
L=1
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 100 -80 0 0 {name=MN0
L=8
W=2
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 260 -80 0 0 {name=MNP
L=8
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 800 -80 0 0 {name=MNB
L=8
W=2
nf=1
mult=33
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -80 0 0 {name=MNF
L=8
W=2
nf=1
mult=9
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 260 -340 0 0 {name=MK
L=1
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 400 -960 0 0 {name=l1 sig_type=std_logic lab=vtop}
C {devices/lab_pin.sym} 1220 -1130 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1190 -1060 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 410 -880 0 0 {name=l4 sig_type=std_logic lab=vtop}
C {devices/lab_pin.sym} 750 -880 0 1 {name=l5 sig_type=std_logic lab=vtop}
C {devices/lab_pin.sym} 1050 -880 0 1 {name=l6 sig_type=std_logic lab=vtop}
C {devices/lab_pin.sym} 630 -740 0 1 {name=l7 sig_type=std_logic lab=vtop}
C {devices/lab_pin.sym} 810 -740 0 0 {name=l8 sig_type=std_logic lab=vtop}
C {devices/lab_pin.sym} 440 -790 0 0 {name=l9 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 720 -800 0 1 {name=l10 sig_type=std_logic lab=vs}
C {devices/lab_pin.sym} 530 -740 0 0 {name=l11 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 910 -740 0 1 {name=l12 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 600 -670 0 0 {name=l13 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 840 -670 0 1 {name=l14 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 950 -880 0 0 {name=l15 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1020 -810 0 1 {name=l16 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 1460 -1060 0 1 {name=l17 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 240 -540 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 250 -460 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 550 -460 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1350 -460 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 -530 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 250 -400 0 0 {name=l24 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1250 -460 0 0 {name=l25 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 560 -400 0 1 {name=l26 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 560 -290 0 1 {name=l27 sig_type=std_logic lab=nx}
C {devices/lab_pin.sym} 550 -340 0 1 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 550 -240 0 1 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 -190 0 1 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1250 -340 0 0 {name=l31 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1350 -340 0 1 {name=l32 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 -180 0 0 {name=l33 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 210 -340 0 0 {name=l34 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 310 -340 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 310 -260 0 1 {name=l36 sig_type=std_logic lab=np}
C {devices/lab_pin.sym} 1360 -280 0 1 {name=l37 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 820 -110 0 1 {name=l38 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 80 -20 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 150 -80 0 1 {name=l40 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 310 -80 0 1 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 850 -80 0 1 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1350 -80 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/iopin.sym} 160 -1160 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 160 -1120 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 120 -1080 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} 120 -1040 0 0 {name=p4 lab=inn}
C {devices/ipin.sym} 120 -1000 0 0 {name=p5 lab=vcm}
C {devices/ipin.sym} 120 -960 0 0 {name=p6 lab=iref}
C {devices/opin.sym} 160 -920 0 0 {name=p7 lab=outp}
C {devices/opin.sym} 160 -880 0 0 {name=p8 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 -760 0 0 {name=CM W=37 L=37 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 -790 0 1 {name=l18 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 1560 -730 0 1 {name=l44 sig_type=std_logic lab=vtop}
C {sky130_fd_pr/nfet_01v8.sym} 700 -340 0 0 {name=MS
L=4
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -370 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 -340 0 0 {name=l46 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 720 -310 0 1 {name=l47 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 720 -340 0 1 {name=l48 sig_type=std_logic lab=vss}
