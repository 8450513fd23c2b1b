* atr_pairs_hand
.subckt atr_pairs_hand A A_N
Cw0 t t_n ÿş
.ends
