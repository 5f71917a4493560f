# Sign-off configuration of the datasheet cases
include = "signoff/case.limits.toml"
name = "case"

[[bench]]
name = "case_levels"
deck = "benches/case_levels.sp"
cell = "ks_case_1"

[[bench]]
name = "buf_levels"
deck = "benches/buf_levels.sp"
cell = "ks_buf_1"

[[spec]]
name = "case_swing_high"
figure = "case_levels.high"
min = 1.05
unit = "V"
about = "Y and Y_N high level over every legal vector."

[[spec]]
name = "buf_swing_high"
figure = "buf_levels.high"
min = 1.1
unit = "V"

[[spec]]
name = "case_delay"
figure = "case_timing.delay"
max = 0.2
unit = "ns"
