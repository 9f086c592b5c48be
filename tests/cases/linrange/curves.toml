# Synthetic transconductor curves for the V_5% measurement
#
# kind "tanh":   i = tanh(a*(x - shift)/2)
# kind "ohmic":  i = sinh(u)/(beta + cosh(u)), u = a*x/2 (the ohmic pair's closed form)
# kind "notch":  tanh with a Gaussian dip of the transconductance, depth chosen so
#                that G_m falls to `floor` of its largest value at x0
# step and span give the sweep grid in volts, low and high move one end, offset moves both
# replica_spread spreads i_replica linearly from the first point to the last
# output_offset adds a constant to i_out, and vtop rises from `vtop` (1 V if left out) by vtop_slope per volt of sweep
# wide_step replaces one step, after wide_after ordinary steps, with a step of that width

[tanh_fine]
kind = "tanh"
a = 20.0
step = 0.001

[tanh_coarse]
kind = "tanh"
a = 20.0
step = 0.004

[shift_positive]
kind = "tanh"
a = 20.0
shift = 0.005
step = 0.001

[shift_negative]
kind = "tanh"
a = 20.0
shift = -0.005
step = 0.001

[ohmic_design]
kind = "ohmic"
a = 20.0
beta = 2.0
step = 0.001

[over_linearized]
kind = "ohmic"
a = 20.0
beta = 4.0
step = 0.001

[notch_positive_past]
kind = "notch"
a = 5.0
x0 = 0.04
sigma = 0.008
floor = 0.949
step = 0.001

[notch_positive_short]
kind = "notch"
a = 5.0
x0 = 0.04
sigma = 0.008
floor = 0.951
step = 0.001

[notch_negative_past]
kind = "notch"
a = 5.0
x0 = -0.04
sigma = 0.008
floor = 0.949
step = 0.001

[notch_negative_short]
kind = "notch"
a = 5.0
x0 = -0.04
sigma = 0.008
floor = 0.951
step = 0.001

[narrow_sweep]
kind = "tanh"
a = 20.0
step = 0.001
span = 0.01

[no_zero_point]
kind = "tanh"
a = 20.0
step = 0.001
offset = 0.0005

[drifting_replica]
kind = "tanh"
a = 20.0
step = 0.001
replica_spread = 0.03

[linear_to_the_ends]
kind = "tanh"
a = 1.0
step = 0.001

[top_short_inside]
kind = "tanh"
a = 20.0
step = 0.001
high = 0.39951

[top_short_past]
kind = "tanh"
a = 20.0
step = 0.001
high = 0.39949

[bottom_short_inside]
kind = "tanh"
a = 20.0
step = 0.001
low = -0.39951

[bottom_short_past]
kind = "tanh"
a = 20.0
step = 0.001
low = -0.39949

[one_sided]
kind = "tanh"
a = 20.0
step = 0.001
high = 0.05

[offset_and_moving_rail]
kind = "tanh"
a = 20.0
step = 0.001
output_offset = 3e-8
vtop_slope = 0.5

[raised_rail]
kind = "tanh"
a = 20.0
step = 0.001
vtop = 1.1

[wide_step_top_short]
kind = "tanh"
a = 20.0
step = 0.001
low = -0.3995
high = 0.3985
wide_step = 0.004
wide_after = 100

[wide_step_late_top_short]
kind = "tanh"
a = 20.0
step = 0.001
low = -0.3995
high = 0.3985
wide_step = 0.004
wide_after = 700

[wide_step_bottom_short]
kind = "tanh"
a = 20.0
step = 0.001
low = -0.3985
high = 0.3995
wide_step = 0.004
wide_after = 400

[wide_step_top_past]
kind = "tanh"
a = 20.0
step = 0.001
low = -0.3995
high = 0.3975
wide_step = 0.004
wide_after = 100

[min_points_full]
kind = "tanh"
a = 20.0
step = 0.04

[min_points_bottom_short]
kind = "tanh"
a = 20.0
step = 0.038
low = -0.36

[below_min_points]
kind = "tanh"
a = 20.0
step = 0.0421
