# pins_extra: a VDD pin that PFAL cells do not have

name = "pins_extra"
function = "A"
inputs = [["A", "A_N"]]
outputs = ["Y", "Y_N"]
pins = ["A", "A_N", "Y", "Y_N", "PC", "VSS", "VDD"]

[network]
f = "A"
dual = "A_N"

[width]
eval = 0.8
latch_n = 0.5
latch_p = 0.5
