# ---------------------------------------------------------------------------
# atr_fill_1_rails_shorted.tcl -- the filler with a li1 strap across the rails
# ---------------------------------------------------------------------------
source [file join [file dirname [info script]] .. .. tech template.tcl]

set width [atr::begin atr_fill_1 1]

atr::rails
atr::rect locali 0.155 0 0.325 3.33
atr::wells
atr::finish
