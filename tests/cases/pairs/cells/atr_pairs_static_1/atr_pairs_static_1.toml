# ---------------------------------------------------------------------------
# atr_pairs_static_1.toml -- a static cell, which has no pairs
# ---------------------------------------------------------------------------
kind = "static"
inputs = ["A"]

[outputs]
Y = "!A"
