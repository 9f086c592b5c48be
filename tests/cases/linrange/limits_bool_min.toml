[[spec]]
name = "v5_ratio"
min = true
