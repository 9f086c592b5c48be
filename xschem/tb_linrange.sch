v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ohmic_pair linear range, both tail modes} 40 -560 0 0 0.5 0.5 {}
T {supply, reference and common mode} 40 -460 0 0 0.3 0.3 {}
T {inputs at cmi +/- vd/2; cmi = vcm (ohmic), vcm - 0.15 V (saturated)} 620 -460 0 0 0.3 0.3 {}
T {drains held} 780 -120 0 0 0.3 0.3 {}
C {ohmic_pair.sym} 560 0 0 0 {name=xdut}
C {devices/lab_pin.sym} 560 -100 3 1 {name=p1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 560 100 1 1 {name=p2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 460 -60 0 0 {name=p3 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 460 -20 0 0 {name=p4 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 460 20 0 0 {name=p5 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 460 60 0 0 {name=p6 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 660 -20 0 1 {name=p7 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 660 20 0 1 {name=p8 sig_type=std_logic lab=outn}
C {devices/vsource.sym} 80 -360 0 0 {name=Vvdd value=CACE\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} 80 -390 0 0 {name=p9 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 80 -330 0 0 {name=l1 lab=GND}
C {devices/vsource.sym} 180 -360 0 0 {name=Vvss value=0 savecurrent=false}
C {devices/lab_pin.sym} 180 -390 0 0 {name=p10 sig_type=std_logic lab=vss}
C {devices/gnd.sym} 180 -330 0 0 {name=l2 lab=GND}
C {devices/isource.sym} 280 -360 0 0 {name=Iref value=CACE\{iref=37.5n\}}
C {devices/lab_pin.sym} 280 -390 0 0 {name=p11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -330 0 0 {name=p12 sig_type=std_logic lab=iref}
C {devices/vsource.sym} 380 -360 0 0 {name=Vcm value=CACE\{vcm=0.15\} savecurrent=false}
C {devices/lab_pin.sym} 380 -390 0 0 {name=p13 sig_type=std_logic lab=vcm}
C {devices/gnd.sym} 380 -330 0 0 {name=l3 lab=GND}
C {devices/vsource.sym} 480 -360 0 0 {name=Vshift value=0 savecurrent=false}
C {devices/lab_pin.sym} 480 -390 0 0 {name=p14 sig_type=std_logic lab=cmi}
C {devices/lab_pin.sym} 480 -330 0 0 {name=p15 sig_type=std_logic lab=vcm}
C {devices/vsource.sym} 680 -360 0 0 {name=Vd value=0 savecurrent=false}
C {devices/lab_pin.sym} 680 -390 0 0 {name=p16 sig_type=std_logic lab=vd}
C {devices/gnd.sym} 680 -330 0 0 {name=l4 lab=GND}
C {devices/vcvs.sym} 840 -360 0 0 {name=Einp value=0.5}
C {devices/lab_pin.sym} 840 -390 0 1 {name=p17 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 840 -330 0 1 {name=p18 sig_type=std_logic lab=cmi}
C {devices/lab_pin.sym} 800 -380 0 0 {name=p19 sig_type=std_logic lab=vd}
C {devices/gnd.sym} 800 -340 0 0 {name=l5 lab=GND}
C {devices/vcvs.sym} 1000 -360 0 0 {name=Einn value=-0.5}
C {devices/lab_pin.sym} 1000 -390 0 1 {name=p20 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1000 -330 0 1 {name=p21 sig_type=std_logic lab=cmi}
C {devices/lab_pin.sym} 960 -380 0 0 {name=p22 sig_type=std_logic lab=vd}
C {devices/gnd.sym} 960 -340 0 0 {name=l6 lab=GND}
C {devices/vsource.sym} 800 -60 0 0 {name=Voutp value=CACE\{vdrain=0\} savecurrent=false}
C {devices/lab_pin.sym} 800 -90 0 1 {name=p23 sig_type=std_logic lab=outp}
C {devices/gnd.sym} 800 -30 0 0 {name=l7 lab=GND}
C {devices/vsource.sym} 900 -60 0 0 {name=Voutn value=CACE\{vdrain=0\} savecurrent=false}
C {devices/lab_pin.sym} 900 -90 0 1 {name=p24 sig_type=std_logic lab=outn}
C {devices/gnd.sym} 900 -30 0 0 {name=l8 lab=GND}
C {devices/code_shown.sym} 40 160 0 0 {name=CONTROL only_toplevel=false value="
.lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/sky130.lib.spice CACE\{corner\}
.include CACE\{DUT_path\}
.temp CACE\{temperature\}
.option SEED=CACE\{seed=12345\}

.control
* save the replica current of MR; the bench command sums the extracted units in its place
save all @m.xdut.xmr.msky130_fd_pr__pfet_01v8[id]
set wr_singlescale
set wr_vecnames
option numdgt=12

* sweep the ohmic mode, both inputs about vcm
dc vd -0.4 0.4 1m
let i_out = i(voutn) - i(voutp)
let vtop = v(xdut.vtop)
let i_replica = @m.xdut.xmr.msky130_fd_pr__pfet_01v8[id]
wrdata linrange_ohmic.txt i_out vtop i_replica
wrdata CACE\{simpath\}/CACE\{filename\}_CACE\{N\}_ohmic.data i_out

* sweep the saturated mode, both inputs 150 mV below vcm
alter vshift dc=-0.15
dc vd -0.4 0.4 1m
let i_out = i(voutn) - i(voutp)
let vtop = v(xdut.vtop)
let i_replica = @m.xdut.xmr.msky130_fd_pr__pfet_01v8[id]
wrdata linrange_saturated.txt i_out vtop i_replica
wrdata CACE\{simpath\}/CACE\{filename\}_CACE\{N\}_saturated.data i_out
.endc
"}
