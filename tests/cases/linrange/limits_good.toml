[[spec]]
name = "v5_ratio"
figure = "linrange.v5_ratio"
min = 3
