# ks_case_1 cell description
function = "dual-rail XOR2 and XNOR2 case"
sites = 4
class = "core"
pairs = [["A", "A_N"], ["B", "B_N"], ["Y", "Y_N"]]
paper_transistors = 10

[pins]
A = "pass input"
A_N = "pass input"
B = "gate input"
B_N = "gate input"
Y = "pass output"
Y_N = "pass output"

[functions]
Y = "A ^ B"
Y_N = "!(A ^ B)"
