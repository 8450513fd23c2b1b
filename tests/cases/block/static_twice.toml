# s1 and s2 both drive clock_bar
block = "atr_case"
clock = "CLK"
inputs  = ["a", "b"]
outputs = ["p"]
gates = [
    { cell = "atr_sabl_xor2_1", instance = "g1", A = "a", B = "b", Y = "p" },
]
static_outputs = ["clock_bar"]

[[static]]
cell     = "atr_inv_1"
instance = "s1"
pins     = { A = "CLK", Y = "clock_bar" }
use      = "inverted clock"

[[static]]
cell     = "atr_inv_1"
instance = "s2"
pins     = { A = "CLK", Y = "clock_bar" }
use      = "inverted clock again"
