# ---------------------------------------------------------------------------
# atr_tap_1_no_ties.tcl -- the tap with neither ptap nor ntap
# ---------------------------------------------------------------------------
source [file join [file dirname [info script]] .. .. tech template.tcl]

set width [atr::begin atr_tap_1 1]

atr::rails
atr::wells
atr::implants tap
atr::finish
