[[spec]]
name = "v5_ratio"
min = 3

[[spec]]
name = "v5_ratio"
min = 2
