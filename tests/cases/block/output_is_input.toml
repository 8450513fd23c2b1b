# the output b is an input passed straight through
block = "atr_case"
clock = "CLK"
inputs  = ["a", "b"]
outputs = ["p", "b"]
gates = [
    { cell = "atr_sabl_xor2_1", instance = "g1", A = "a", B = "b", Y = "p" },
]
