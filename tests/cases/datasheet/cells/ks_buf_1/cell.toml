# ks_buf_1 cell description
function = "single-rail buffer case"
sites = 2
class = "core"

[pins]
A = "gate input"
Y = "driven output"

[functions]
Y = "A"
