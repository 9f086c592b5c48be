[[spec]]
name = "v5_ratio"
max = 3
