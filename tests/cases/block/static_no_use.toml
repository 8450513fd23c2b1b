# the tie s1 does not say what it is for
block = "atr_case"
clock = "CLK"
inputs  = ["a", "b"]
outputs = ["p"]
gates = [
    { cell = "atr_sabl_xor2_1", instance = "g1", A = "a", B = "b", Y = "p" },
]
static_outputs = ["one", "zero"]

[[static]]
cell     = "atr_conb_1"
instance = "s1"
pins     = { HI = "one", LO = "zero" }
use      = " "
