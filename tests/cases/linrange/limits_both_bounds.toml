[[spec]]
name = "v5_ratio"
min = 3
max = 8
