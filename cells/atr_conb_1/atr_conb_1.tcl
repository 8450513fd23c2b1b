# ---------------------------------------------------------------------------
# atr_conb_1.tcl -- layout of the constant high and low tie
# ---------------------------------------------------------------------------
source [file join [file dirname [info script]] .. .. tech template.tcl]

set width [atr::begin atr_conb_1 3]

# pull-down of LO and the diode-connected pull-up of its gate
atr::rect ndiff  0.135 0.86 0.815 1.28
atr::rect nfet   0.40  0.86 0.55  1.28
atr::rect ndiffc 0.175 0.92 0.345 1.22
atr::rect ndiffc 0.605 0.92 0.775 1.22
atr::rect pdiff  0.135 2.26 1.245 2.90
atr::rect pfet   0.40  2.26 0.55  2.90
atr::rect pfet   0.83  2.26 0.98  2.90
atr::rect pdiffc 0.175 2.32 0.345 2.84
atr::rect pdiffc 0.605 2.32 0.775 2.84
atr::rect pdiffc 1.035 2.32 1.205 2.84

# gates
atr::rect poly     0.40  0.73 0.55  0.86
atr::rect poly     0.40  1.28 0.55  2.26
atr::rect poly     0.40  2.90 0.55  3.03
atr::rect poly     0.185 1.41 0.55  1.74
atr::rect polycont 0.235 1.49 0.405 1.66
atr::rect poly     0.83  1.41 0.98  2.26
atr::rect poly     0.83  2.90 0.98  3.03
atr::rect poly     0.76  1.41 1.03  1.74
atr::rect polycont 0.81  1.49 0.98  1.66

# local interconnect
atr::rect locali 0.095 0    0.425 1.22
atr::rect locali 0.155 1.41 0.345 2.92
atr::rect locali 0.155 1.41 0.425 1.74
atr::rect locali 0.525 2.32 0.855 3.33
atr::rect locali 0.595 0.43 0.845 1.42
atr::rect locali 0.81  1.13 0.98  1.74
atr::rect locali 1.035 1.91 1.355 2.92

atr::pin HI 1.035 1.91 1.355 2.92 output
atr::pin LO 0.595 0.43 0.845 1.42 output
atr::rails
atr::wells
atr::implants
atr::finish
