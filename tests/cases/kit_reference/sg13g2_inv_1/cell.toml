# sg13g2_inv_1 of the kit, described for the characteriser
function = "inverter"
sites = 3
class = "core"

[pins]
A = "gate input"
Y = "driven output"

[functions]
Y = "!A"
