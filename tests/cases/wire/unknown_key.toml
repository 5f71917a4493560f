[wire]
layer = "Metal2"
width_um = 0.2
length_um = 200
segments = 10
spacing_um = 1
