# g1 has no signal on its B pair
block = "atr_case"
clock = "CLK"
inputs  = ["a"]
outputs = ["p"]
gates = [
    { cell = "atr_sabl_xor2_1", instance = "g1", A = "a", Y = "p" },
]
