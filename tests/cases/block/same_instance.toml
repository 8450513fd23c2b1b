# two gates named g1
block = "atr_case"
clock = "CLK"
inputs  = ["a", "b", "c"]
outputs = ["q"]
gates = [
    { cell = "atr_sabl_xor2_1", instance = "g1", A = "a", B = "b", Y = "p" },
    { cell = "atr_sabl_and2_1", instance = "g1", A = "p", B = "c", Y = "q" },
]
