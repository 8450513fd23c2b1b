# ---------------------------------------------------------------------------
# atr_pairs_hand.toml -- pairs of the hand-calculation netlist
# ---------------------------------------------------------------------------
kind = "sabl"
inputs = ["A", "A_N"]
clock = "CLK"
pairs = [["A", "A_N"], ["Y", "Y_N"]]
balanced = [["T", "T_N"]]

[outputs]
Y = "A"
Y_N = "A_N"
