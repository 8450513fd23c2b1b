# ---------------------------------------------------------------------------
# atr_fill_1_device.tcl -- the filler with a stray nfet, wired to nothing
# ---------------------------------------------------------------------------
source [file join [file dirname [info script]] .. .. tech template.tcl]

set width [atr::begin atr_fill_1 1]

atr::rect ndiff 0.165 0.63 0.315 1.28
atr::rect nfet  0.165 0.88 0.315 1.03
atr::rect poly  0.035 0.88 0.165 1.03
atr::rect poly  0.315 0.88 0.445 1.03
atr::rails
atr::wells
atr::finish
