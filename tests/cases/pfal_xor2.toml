# pfal_xor2: two products in each network

name = "pfal_xor2"
function = "A ^ B"
inputs = [["A", "A_N"], ["B", "B_N"]]
outputs = ["Y", "Y_N"]
pins = ["A", "A_N", "B", "B_N", "Y", "Y_N", "PC", "VSS"]

[network]
f = "A B_N + A_N B"
dual = "A B + A_N B_N"

[width]
eval = 1.0
latch_n = 0.5
latch_p = 0.5
