# a SABL gate among the static cells
block = "atr_case"
clock = "CLK"
inputs  = ["a", "b"]
outputs = ["p"]
gates = [
    { cell = "atr_sabl_xor2_1", instance = "g1", A = "a", B = "b", Y = "p" },
]
static_outputs = ["q"]

[[static]]
cell     = "atr_sabl_and2_1"
instance = "s1"
pins     = { A = "CLK", Y = "q" }
use      = "misplaced gate"
