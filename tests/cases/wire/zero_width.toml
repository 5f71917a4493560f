[wire]
layer = "Metal2"
width_um = 0
length_um = 200
segments = 10
