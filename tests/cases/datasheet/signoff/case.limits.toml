# Specification part of the datasheet cases
kind = "cells"

[[spec]]
name = "case_swing_low"
figure = "case_levels.low"
max = 0.05
unit = "V"

[[spec]]
name = "case_swing_high_150C"
figure = "case_levels.high"
min = 1.0
unit = "V"
at = {temp = [150]}
stretch = true

[[spec]]
name = "rail_margin"
figure = "case_rails.margin"
min = 0.02
max = 0.3
