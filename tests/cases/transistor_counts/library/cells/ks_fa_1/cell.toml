# ks_fa_1 counting case, described but with no schematic yet
function = "full adder case"
sites = 6
class = "core"
paper_transistors = 22
