# ks_halfsite_1 cell description
function = "frame case of one and a half sites"
sites = 1.5
class = "core"
