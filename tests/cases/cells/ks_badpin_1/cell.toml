# ks_badpin_1 cell description
function = "frame case with its signal pin off the pin grid"
sites = 2
class = "core"

[pins]
A = "gate input"
