spec = 3
