# the signal a_n of g1 is also the false rail of the input a
block = "atr_case"
clock = "CLK"
inputs  = ["a", "b"]
outputs = ["a_n"]
gates = [
    { cell = "atr_sabl_xor2_1", instance = "g1", A = "a", B = "b", Y = "a_n" },
]
