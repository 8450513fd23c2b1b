# ---------------------------------------------------------------------------
# atr_pairs_open_1.toml -- a SABL gate with no internal pairs
# ---------------------------------------------------------------------------
kind = "sabl"
inputs = ["A", "A_N"]
clock = "CLK"
pairs = [["A", "A_N"], ["Y", "Y_N"]]

[outputs]
Y = "A"
Y_N = "A_N"
