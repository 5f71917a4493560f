# ks_fill_1 cell description
function = "tie and fill case, no devices"
sites = 2
class = "spacer"
