* ohmic_pair power-up from a supply ramp
.param vcm=0.3

xdut vdd vss inp inn vcm outp outn iref ohmic_pair
.include $ROOT/sim/pair_frame.spice
.param bias_start=0 bias_ramp=10u

.control
* reference tail current from the operating point at full supply
op
let tail_op = i(voutp) + i(voutn)
set tail_ref = $&tail_op
let tail_op_na = 1e9 * tail_op
echo "tail_op_na = $&tail_op_na"

* ramp the supply from 0 V; gear avoids the trapezoidal ringing of the drain currents
option method=gear
tran 0.2u 1m 0 0.5u
let tail = i(voutp) + i(voutn)

* last time the tail current lies outside 5 % of the operating point, from the
* end of the 10 us ramp
if $tail_ref > 1n
  let outside = abs(tail / $tail_ref - 1) gt 0.05
  let last_out = vecmax(outside * time)
  let settle_us = 1e6 * (last_out - 10u)
  if settle_us < 0
    let settle_us = 0
  end
  let final = length(time) - 1
  let tail_end_na = 1e9 * tail[final]
  echo "settle_us = $&settle_us"
  echo "tail_end_na = $&tail_end_na"
else
  echo "startup: no tail current at the operating point"
end
.endc

.end
