# unknown_literal: a network literal that is not an input rail

name = "unknown_literal"
function = "A"
inputs = [["A", "A_N"]]
outputs = ["Y", "Y_N"]
pins = ["A", "A_N", "Y", "Y_N", "PC", "VSS"]

[network]
f = "A B"
dual = "A_N"

[width]
eval = 0.8
latch_n = 0.5
latch_p = 0.5
