# the tie s1 leaves LO unconnected
block = "atr_case"
clock = "CLK"
inputs  = ["a", "b"]
outputs = ["p"]
gates = [
    { cell = "atr_sabl_xor2_1", instance = "g1", A = "a", B = "b", Y = "p" },
]
static_outputs = ["one"]

[[static]]
cell     = "atr_conb_1"
instance = "s1"
pins     = { HI = "one" }
use      = "constant high"
