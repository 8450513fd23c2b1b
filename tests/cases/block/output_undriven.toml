# the output r is driven by no gate
block = "atr_case"
clock = "CLK"
inputs  = ["a", "b"]
outputs = ["p", "r"]
gates = [
    { cell = "atr_sabl_xor2_1", instance = "g1", A = "a", B = "b", Y = "p" },
]
