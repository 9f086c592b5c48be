* header with a .param card that names no value
.param vdd=1.8 vcm 0.4
