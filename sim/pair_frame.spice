* ohmic_pair bias frame
* The including deck places the cell as xdut and sets vcm. Set bias_start=0
* and bias_ramp to ramp vdd and iref up from zero in a transient. The frame's
* own parameter names are kept apart from signoff's, because a .param later in
* the deck overrides the header's.
.param iref_value=37.5n bias_start=1 bias_ramp=1n

vdd vdd 0 dc {vdd} pwl(0 {bias_start*vdd} {bias_ramp} {vdd})
vss vss 0 0
iref vdd iref dc {iref_value} pwl(0 {bias_start*iref_value} {bias_ramp} {iref_value})

* inputs and replica gate at the common mode
vcm vcm 0 {vcm}
vinp inp 0 {vcm}
vinn inn 0 {vcm}

* drains held at ground
voutp outp 0 0
voutn outn 0 0
