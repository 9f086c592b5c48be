* header with two parameters on one card
.param vdd=1.8 vcm=0.4
.temp 27
