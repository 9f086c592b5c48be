* ohmic_pair power-up at three supply ramp times
* The startup bench ramps in 10 us; this probe ramps in 1 us, 100 us and 1 ms. A
* figure of 0 means that the tail had settled before the ramp ended.

.include corner.spice
.include ohmic_pair.spice
.param vcm=0.3

xdut vdd vss inp inn vcm outp outn iref ohmic_pair
.include $ROOT/sim/pair_frame.spice
.param bias_start=0 bias_ramp=1u

.control
op
let tail_op = i(voutp) + i(voutn)
set tail_ref = $&tail_op

* time after the end of each ramp until the tail stays within 5 %
foreach ramp_us 1 100 1000
  let ramp_s = $ramp_us * 1e-6
  alterparam bias_ramp = $&ramp_s
  reset
  * reset drops the options, so gear is set again here
  option method=gear
  let tstop = ($ramp_us + 1000) * 1u
  tran 0.2u $&tstop 0 1u
  let outside = abs((i(voutp) + i(voutn)) / $tail_ref - 1) gt 0.05
  let settle = 1e6 * vecmax(outside * time) - $ramp_us
  if settle < 0
    let settle = 0
  end
  if $ramp_us = 1
    echo "settle_us_fast_ramp = $&settle"
  end
  if $ramp_us = 100
    echo "settle_us_slow_ramp = $&settle"
  end
  if $ramp_us = 1000
    echo "settle_us_slowest_ramp = $&settle"
  end
end
.endc

.end
