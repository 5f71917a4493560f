# ks_case_1 cell description
function = "dual-rail case with a gate input pair and a pass output pair"
sites = 4
class = "core"
pairs = [["A", "A_N"], ["Y", "Y_N"]]

[pins]
A = "gate input"
A_N = "gate input"
Y = "pass output"
Y_N = "pass output"

[functions]
Y = "A"
Y_N = "!A"

[max_capacitance]
A = 0.02
