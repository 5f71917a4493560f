# ks_xor2_1 counting case
function = "dual-rail XOR2 case"
sites = 8
class = "core"
