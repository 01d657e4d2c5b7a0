# pfal_and2: two-input case for the netlister tests

name = "pfal_and2"
function = "A & B"
inputs = [["A", "A_N"], ["B", "B_N"]]
outputs = ["Y", "Y_N"]
ports = [
  { name = "A", direction = "input", use = "signal", side = "top" },
  { name = "A_N", direction = "input", use = "signal", side = "top" },
  { name = "B", direction = "input", use = "signal", side = "top" },
  { name = "B_N", direction = "input", use = "signal", side = "top" },
  { name = "Y", direction = "output", use = "signal", side = "core" },
  { name = "Y_N", direction = "output", use = "signal", side = "core" },
  { name = "PC", direction = "input", use = "clock", side = "core" },
  { name = "VSS", direction = "inout", use = "ground", side = "bottom" },
]

[network]
f = "A B"
dual = "A_N + B_N"

[width]
eval = 1.12
latch_n = 0.5
latch_p = 0.5
