# name_mismatch: a name that differs from the file name

name = "pfal_buf"
function = "A"
inputs = [["A", "A_N"]]
outputs = ["Y", "Y_N"]
pins = ["A", "A_N", "Y", "Y_N", "PC", "VSS"]

[network]
f = "A"
dual = "A_N"

[width]
eval = 0.8
latch_n = 0.5
latch_p = 0.5
