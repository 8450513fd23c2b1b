# ---------------------------------------------------------------------------
# atr_inv_1.tcl -- layout of the unit inverter
# ---------------------------------------------------------------------------
source [file join [file dirname [info script]] .. .. tech template.tcl]

set width [atr::begin atr_inv_1 2]

# devices
atr::rect ndiff  0.135 0.63 0.815 1.28
atr::rect nfet   0.40  0.63 0.55  1.28
atr::rect pdiff  0.135 1.92 0.815 2.92
atr::rect pfet   0.40  1.92 0.55  2.92
atr::rect ndiffc 0.175 0.69 0.345 1.22
atr::rect ndiffc 0.605 0.69 0.775 1.22
atr::rect pdiffc 0.175 1.98 0.345 2.86
atr::rect pdiffc 0.605 1.98 0.775 2.86

# gate and input contact
atr::rect poly     0.40  0.50 0.55  0.63
atr::rect poly     0.40  1.28 0.55  1.92
atr::rect poly     0.40  2.92 0.55  3.05
atr::rect poly     0.185 1.41 0.55  1.74
atr::rect polycont 0.235 1.49 0.405 1.66

# local interconnect
atr::rect locali 0.095 0    0.425 1.22
atr::rect locali 0.095 1.98 0.425 3.33
atr::rect locali 0.595 0.61 0.875 2.94
atr::rect locali 0.115 1.41 0.425 1.79

atr::pin A 0.115 1.41 0.425 1.79 input
atr::pin Y 0.595 0.61 0.875 2.94 output
atr::rails
atr::wells
atr::implants
atr::finish
