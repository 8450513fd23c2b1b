# the inverter s1 takes the rail p, which must stay dual-rail
block = "atr_case"
clock = "CLK"
inputs  = ["a", "b"]
outputs = ["p"]
gates = [
    { cell = "atr_sabl_xor2_1", instance = "g1", A = "a", B = "b", Y = "p" },
]
static_outputs = ["p_bar"]

[[static]]
cell     = "atr_inv_1"
instance = "s1"
pins     = { A = "p", Y = "p_bar" }
use      = "inverted rail"
