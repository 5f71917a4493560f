# Characterisation settings whose screening point is light but whose largest pass output load is 1 nF,
# which no output charges within the settle time

slews = [0.01, 0.02, 0.03, 0.04, 0.05]

[loads]
"pass output" = [0.001, 0.002, 0.003, 0.004, 1000.0]
"driven output" = [0.001, 0.006, 0.02, 0.06, 0.15]

[reference]
slew = 0.03
load = 0.003

[transient]
start = 0.05
settle = 0.5
max_step = 0.005
