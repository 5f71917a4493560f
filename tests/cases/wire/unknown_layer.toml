[wire]
layer = "Metal9"
width_um = 0.2
length_um = 200
segments = 10
