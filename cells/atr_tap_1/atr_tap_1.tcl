# ---------------------------------------------------------------------------
# atr_tap_1.tcl -- layout of the well and substrate tap
# ---------------------------------------------------------------------------
source [file join [file dirname [info script]] .. .. tech template.tcl]

set width [atr::begin atr_tap_1 1]

atr::tap 0.135 0.345
atr::rails
atr::wells
atr::implants tap
atr::finish
