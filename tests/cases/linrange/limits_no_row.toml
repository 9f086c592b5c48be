[[spec]]
name = "tail_ratio"
min = 3.8
