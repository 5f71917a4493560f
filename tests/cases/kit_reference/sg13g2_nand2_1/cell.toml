# sg13g2_nand2_1 of the kit, described for the characteriser
function = "two-input NAND"
sites = 4
class = "core"

[pins]
A = "gate input"
B = "gate input"
Y = "driven output"

[functions]
Y = "!(A & B)"
