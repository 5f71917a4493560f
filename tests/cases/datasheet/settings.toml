# Reference point of the datasheet cases, between table points on both indexes
[reference]
slew = 0.05
load = 0.005
