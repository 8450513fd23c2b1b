# g2 and g3 feed each other
block = "atr_case"
clock = "CLK"
inputs  = ["a", "b"]
outputs = ["q"]
gates = [
    { cell = "atr_sabl_xor2_1", instance = "g1", A = "a", B = "b", Y = "p" },
    { cell = "atr_sabl_and2_1", instance = "g2", A = "p", B = "r", Y = "q" },
    { cell = "atr_sabl_xor2_1", instance = "g3", A = "q", B = "a", Y = "r" },
]
