[wire]
layer = "Metal2"
width_um = 0.2
segments = 10
