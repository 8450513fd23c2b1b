# a one-gate chain listed before a two-gate chain
block = "atr_case"
clock = "CLK"
inputs  = ["a", "b", "c", "d"]
outputs = ["q", "r"]
gates = [
    { cell = "atr_sabl_xor2_1", instance = "g3", A = "c", B = "d", Y = "r" },
    { cell = "atr_sabl_xor2_1", instance = "g1", A = "a", B = "b", Y = "p" },
    { cell = "atr_sabl_and2_1", instance = "g2", A = "p", B = "a", Y = "q" },
]
