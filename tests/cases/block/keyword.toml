# g1 drives nor, a Verilog keyword, into g2
block = "atr_case"
clock = "CLK"
inputs  = ["a", "b", "c"]
outputs = ["q"]
gates = [
    { cell = "atr_sabl_xor2_1", instance = "g1", A = "a",   B = "b", Y = "nor" },
    { cell = "atr_sabl_and2_1", instance = "g2", A = "nor", B = "c", Y = "q" },
]
