# g2 is a static cell in the list of SABL gates
block = "atr_case"
clock = "CLK"
inputs  = ["a", "b"]
outputs = ["q"]
gates = [
    { cell = "atr_sabl_xor2_1", instance = "g1", A = "a", B = "b", Y = "p" },
    { cell = "atr_inv_1",       instance = "g2", A = "p", Y = "q" },
]
