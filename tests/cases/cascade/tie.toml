# two chains of two gates, g1 into g2 and g3 into g4
block = "atr_case"
clock = "CLK"
inputs  = ["a", "b", "c", "d"]
outputs = ["q", "r"]
gates = [
    { cell = "atr_sabl_xor2_1", instance = "g1", A = "a", B = "b", Y = "p" },
    { cell = "atr_sabl_and2_1", instance = "g2", A = "p", B = "a", Y = "q" },
    { cell = "atr_sabl_xor2_1", instance = "g3", A = "c", B = "d", Y = "s" },
    { cell = "atr_sabl_and2_1", instance = "g4", A = "s", B = "c", Y = "r" },
]
