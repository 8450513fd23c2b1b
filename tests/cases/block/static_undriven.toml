# the static output spare is driven by no cell
block = "atr_case"
clock = "CLK"
inputs  = ["a", "b"]
outputs = ["p"]
gates = [
    { cell = "atr_sabl_xor2_1", instance = "g1", A = "a", B = "b", Y = "p" },
]
static_outputs = ["clock_bar", "spare"]

[[static]]
cell     = "atr_inv_1"
instance = "s1"
pins     = { A = "CLK", Y = "clock_bar" }
use      = "inverted clock"
