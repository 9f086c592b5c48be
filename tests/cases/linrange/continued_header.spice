* header whose .param card runs over two lines
.param vdd=1.8
+ vcm=0.4
