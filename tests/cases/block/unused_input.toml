# the input c reaches no gate
block = "atr_case"
clock = "CLK"
inputs  = ["a", "b", "c"]
outputs = ["p"]
gates = [
    { cell = "atr_sabl_xor2_1", instance = "g1", A = "a", B = "b", Y = "p" },
]
