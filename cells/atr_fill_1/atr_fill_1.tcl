# ---------------------------------------------------------------------------
# atr_fill_1.tcl -- layout of the one-site filler
# ---------------------------------------------------------------------------
source [file join [file dirname [info script]] .. .. tech template.tcl]

set width [atr::begin atr_fill_1 1]

atr::rails
atr::wells
atr::finish
