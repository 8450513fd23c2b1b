# ---------------------------------------------------------------------------
# atr_tap_1_ntap_to_vgnd.tcl -- the tap with its ntap strapped to VGND
# ---------------------------------------------------------------------------
source [file join [file dirname [info script]] .. .. tech template.tcl]

set width [atr::begin atr_tap_1 1]

atr::tap 0.135 0.345
atr::rails

# ntap strap cut short of VPWR and taken down to VGND on met1
box 0.155um 3.0um 0.325um 3.245um
erase locali
atr::rect viali 0.155 2.38 0.325 2.55
atr::rect metal1 0.095 0 0.385 2.61

atr::wells
atr::implants tap
atr::finish
