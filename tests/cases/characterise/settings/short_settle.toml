# Characterisation settings whose runs end about 1 ps after the slowest ramp, before any output crosses 50%

slews = [0.001, 0.002, 0.003, 0.004, 0.005]

[loads]
"pass output" = [0.001, 0.003, 0.008, 0.02, 0.04]
"driven output" = [0.001, 0.006, 0.02, 0.06, 0.15]

[reference]
slew = 0.003
load = 0.003

[waveform]
points = [[-0.8333, 0.0], [0.8333, 1.0]]

[side_states]
within = 0.05
same = 0.01

[limits]
chain_start_slew = 0.002

[limits.max_transition]
"gate input" = 0.005
"pass input" = 0.005

[limits.max_capacitance]
"pass output" = 0.04
"driven output" = 0.15

[transient]
start = 0.05
settle = 0.001
max_step = 0.005
copies = 48
