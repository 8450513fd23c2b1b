# two gates in series, with both static cells
block = "atr_case"
clock = "CLK"
inputs  = ["a", "b", "c"]
outputs = ["q"]
static_outputs = ["clock_bar", "one", "zero"]
gates = [
    { cell = "atr_sabl_xor2_1", instance = "g1", A = "a",  B = "b",  Y = "p" },
    { cell = "atr_sabl_and2_1", instance = "g2", A = "!p", B = "c",  Y = "!q" },
]

[[static]]
cell     = "atr_inv_1"
instance = "s1"
pins     = { A = "CLK", Y = "clock_bar" }
use      = "inverted clock"

[[static]]
cell     = "atr_conb_1"
instance = "s2"
pins     = { HI = "one", LO = "zero" }
use      = "constants"
