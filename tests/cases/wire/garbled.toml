[wire
layer = "Metal2"
