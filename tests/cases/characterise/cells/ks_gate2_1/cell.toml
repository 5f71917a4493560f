# ks_gate2_1 cell description
function = "arc case with two gate inputs and one driven output"
sites = 2
class = "core"

[pins]
X = "gate input"
X2 = "gate input"
Y = "driven output"

[functions]
Y = "X ^ X2"
