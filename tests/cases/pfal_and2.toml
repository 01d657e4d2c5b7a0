# pfal_and2: two-input case for the netlister tests

name = "pfal_and2"
function = "A & B"
inputs = [["A", "A_N"], ["B", "B_N"]]
outputs = ["Y", "Y_N"]
pins = ["A", "A_N", "B", "B_N", "Y", "Y_N", "PC", "VSS"]

[network]
f = "A B"
dual = "A_N + B_N"

[width]
eval = 1.12
latch_n = 0.5
latch_p = 0.5
