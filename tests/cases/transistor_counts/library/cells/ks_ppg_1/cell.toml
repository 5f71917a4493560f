# ks_ppg_1 counting case
function = "partial-product generator case"
sites = 4
class = "core"
paper_transistors = 10
