# g1 and g2 both drive p
block = "atr_case"
clock = "CLK"
inputs  = ["a", "b", "c"]
outputs = ["p"]
gates = [
    { cell = "atr_sabl_xor2_1", instance = "g1", A = "a", B = "b", Y = "p" },
    { cell = "atr_sabl_and2_1", instance = "g2", A = "a", B = "c", Y = "!p" },
]
