# ks_narrow_1 cell description
function = "placement case with a device below the contacted minimum width"
sites = 4
class = "core"

[pins]
A = "gate input"
Y = "driven output"

[functions]
Y = "A"
