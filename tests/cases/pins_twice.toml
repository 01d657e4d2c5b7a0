# pins_twice: pin A listed twice

name = "pins_twice"
function = "A"
inputs = [["A", "A_N"]]
outputs = ["Y", "Y_N"]
pins = ["A", "A_N", "Y", "Y_N", "PC", "VSS", "A"]

[network]
f = "A"
dual = "A_N"

[width]
eval = 0.8
latch_n = 0.5
latch_p = 0.5
