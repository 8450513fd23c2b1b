# a block with no gates
block = "atr_case"
clock = "CLK"
inputs  = ["a"]
outputs = ["a"]
gates = []
