# g1 takes "!!a", which is no signal name
block = "atr_case"
clock = "CLK"
inputs  = ["a", "b"]
outputs = ["p"]
gates = [
    { cell = "atr_sabl_xor2_1", instance = "g1", A = "!!a", B = "b", Y = "p" },
]
