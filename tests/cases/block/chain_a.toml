# g3 takes the two-gate chain on A and the one-gate chain on B
block = "atr_case"
clock = "CLK"
inputs  = ["a", "b", "c"]
outputs = ["r"]
gates = [
    { cell = "atr_sabl_xor2_1", instance = "g1", A = "a", B = "b", Y = "p" },
    { cell = "atr_sabl_and2_1", instance = "g2", A = "p", B = "c", Y = "q" },
    { cell = "atr_sabl_xor2_1", instance = "g3", A = "q", B = "p", Y = "r" },
]
