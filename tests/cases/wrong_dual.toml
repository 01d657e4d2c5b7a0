# wrong_dual: the dual network is not the negated function

name = "wrong_dual"
function = "A"
inputs = [["A", "A_N"]]
outputs = ["Y", "Y_N"]
ports = [
  { name = "A", direction = "input", use = "signal", side = "top" },
  { name = "A_N", direction = "input", use = "signal", side = "top" },
  { name = "Y", direction = "output", use = "signal", side = "core" },
  { name = "Y_N", direction = "output", use = "signal", side = "core" },
  { name = "PC", direction = "input", use = "clock", side = "core" },
  { name = "VSS", direction = "inout", use = "ground", side = "bottom" },
]

[network]
f = "A"
dual = "A"

[width]
eval = 0.8
latch_n = 0.5
latch_p = 0.5
