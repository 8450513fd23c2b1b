# g1 names a pin pair C, which the AND2 does not have
block = "atr_case"
clock = "CLK"
inputs  = ["a", "b", "c"]
outputs = ["p"]
gates = [
    { cell = "atr_sabl_and2_1", instance = "g1", A = "a", B = "b", C = "c", Y = "p" },
]
