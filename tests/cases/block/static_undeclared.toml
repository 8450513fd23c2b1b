# the inverter s1 drives clock_bar, which is no static output
block = "atr_case"
clock = "CLK"
inputs  = ["a", "b"]
outputs = ["p"]
gates = [
    { cell = "atr_sabl_xor2_1", instance = "g1", A = "a", B = "b", Y = "p" },
]

[[static]]
cell     = "atr_inv_1"
instance = "s1"
pins     = { A = "CLK", Y = "clock_bar" }
use      = "inverted clock"
