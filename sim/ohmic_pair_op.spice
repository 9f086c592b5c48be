* ohmic_pair operating point
* corner lines (.lib, .temp, vdd) are prepended by sim/op.py
.param vcm=0.3

xdut vdd vss inp inn vcm outp outn iref ohmic_pair
.include $ROOT/sim/pair_frame.spice

.control
option numdgt=6
foreach vcm_mv 100 150 200 250 300 350 400
  let vcm_v = $vcm_mv / 1000
  alter vcm dc = vcm_v
  alter vinp dc = vcm_v
  alter vinn dc = vcm_v
  op

  * node voltages, vref is the reference diode's V_GS
  echo "vtop_vcm$vcm_mv = $&v(xdut.vtop)"
  echo "vs_vcm$vcm_mv = $&v(xdut.vs)"
  echo "vb_vcm$vcm_mv = $&v(xdut.vb)"
  echo "nd_vcm$vcm_mv = $&v(xdut.nd)"
  echo "ng_vcm$vcm_mv = $&v(xdut.ng)"
  echo "vref_vcm$vcm_mv = $&v(iref)"

  * branch currents, the supply's without iref
  let i_tail = i(voutp) + i(voutn)
  let i_replica = @m.xdut.xmr.msky130_fd_pr__pfet_01v8[id]
  let i_bsat = @m.xdut.xmnb.msky130_fd_pr__nfet_01v8[id]
  let i_driver = @m.xdut.xmv.msky130_fd_pr__pfet_01v8[id]
  let i_startup = @m.xdut.xms.msky130_fd_pr__nfet_01v8[id]
  let i_supply = -i(vdd) - @iref[dc]
  echo "i_tail_vcm$vcm_mv = $&i_tail"
  echo "i_replica_vcm$vcm_mv = $&i_replica"
  echo "i_bsat_vcm$vcm_mv = $&i_bsat"
  echo "i_driver_vcm$vcm_mv = $&i_driver"
  echo "i_startup_vcm$vcm_mv = $&i_startup"
  echo "i_supply_vcm$vcm_mv = $&i_supply"
end
.endc

.end
