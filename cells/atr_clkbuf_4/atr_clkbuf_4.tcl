# ---------------------------------------------------------------------------
# atr_clkbuf_4.tcl -- layout of the precharge clock driver
# ---------------------------------------------------------------------------
source [file join [file dirname [info script]] .. .. tech template.tcl]

set width [atr::begin atr_clkbuf_4 7]

# input stage, drawn as atr_inv_1
atr::rect ndiff  0.135 0.63 0.815 1.28
atr::rect nfet   0.40  0.63 0.55  1.28
atr::rect pdiff  0.135 1.92 0.815 2.92
atr::rect pfet   0.40  1.92 0.55  2.92
atr::rect ndiffc 0.175 0.69 0.345 1.22
atr::rect ndiffc 0.605 0.69 0.775 1.22
atr::rect pdiffc 0.175 1.98 0.345 2.86
atr::rect pdiffc 0.605 1.98 0.775 2.86

atr::rect poly     0.40  0.50 0.55  0.63
atr::rect poly     0.40  1.28 0.55  1.92
atr::rect poly     0.40  2.92 0.55  3.05
atr::rect poly     0.185 1.41 0.55  1.74
atr::rect polycont 0.235 1.49 0.405 1.66

# output stage, four fingers between sources S0, S1, S2 and drains D0, D1
set fingers {1.35 1.78 2.21 2.64}
set sources {1.125 1.985 2.845}
set drains  {1.555 2.415}

atr::rect ndiff 1.085 0.63 3.055 1.28
atr::rect pdiff 1.085 1.92 3.055 2.97
foreach x $fingers {
    atr::rect nfet [expr {$x}] 0.63 [expr {$x + 0.15}] 1.28
    atr::rect pfet [expr {$x}] 1.92 [expr {$x + 0.15}] 2.97
    atr::rect poly [expr {$x}] 0.50 [expr {$x + 0.15}] 0.63
    atr::rect poly [expr {$x}] 1.28 [expr {$x + 0.15}] 1.92
    atr::rect poly [expr {$x}] 2.97 [expr {$x + 0.15}] 3.10
}
foreach x $drains {
    atr::rect ndiffc $x 0.69 [expr {$x + 0.17}] 1.22
    atr::rect pdiffc $x 1.98 [expr {$x + 0.17}] 2.91
}

# S0 and S1 contacts stop short of the band, which carries the gate
# contact beside S0 and the output bar across S1
atr::rect ndiffc 1.125 0.69 1.295 1.05
atr::rect pdiffc 1.125 2.04 1.295 2.91
atr::rect ndiffc 1.985 0.69 2.155 1.22
atr::rect pdiffc 1.985 2.04 2.155 2.91
atr::rect ndiffc 2.845 0.69 3.015 1.22
atr::rect pdiffc 2.845 1.98 3.015 2.91

# gate bar of the output stage and its contact at S0
atr::rect poly     1.075 1.41 1.50  1.74
atr::rect poly     1.35  1.50 2.79  1.65
atr::rect polycont 1.125 1.49 1.295 1.66

# local interconnect: sources to the rails
atr::rect locali 0.095 0    0.425 1.22
atr::rect locali 0.095 1.98 0.425 3.33
foreach x $sources bottom {1.13 1.30 1.30} top {1.96 1.96 1.90} {
    atr::rect locali $x 0 [expr {$x + 0.17}] $bottom
    atr::rect locali $x $top [expr {$x + 0.17}] 3.33
}

# input, the inner node N and the output X
atr::rect locali 0.115 1.41 0.425 1.79
atr::rect locali 0.595 0.61 0.875 2.94
atr::rect locali 0.595 1.41 1.335 1.74
atr::rect locali 1.555 0.61 1.805 2.99
atr::rect locali 2.415 0.61 2.585 2.99
atr::rect locali 1.555 1.54 2.585 1.79

atr::pin A 0.115 1.41 0.425 1.79 input
atr::pin X 1.555 1.54 2.585 1.79 output
atr::rails
atr::wells
atr::implants
atr::finish
