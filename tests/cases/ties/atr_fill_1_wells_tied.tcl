# ---------------------------------------------------------------------------
# atr_fill_1_wells_tied.tcl -- the filler with the tap's ptap and ntap
# ---------------------------------------------------------------------------
source [file join [file dirname [info script]] .. .. tech template.tcl]

set width [atr::begin atr_fill_1 1]

atr::tap 0.135 0.345
atr::rails
atr::wells
atr::finish
