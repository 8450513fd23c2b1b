# ---------------------------------------------------------------------------
# atr_sabl_xor2_1.tcl -- layout of the SABL XOR/XNOR gate
# ---------------------------------------------------------------------------
set here [file dirname [info script]]
source [file join $here .. .. tech template.tcl]
source [file join $here .. .. tech sabl.tcl]

set width [atr::begin atr_sabl_xor2_1 21]
sabl::setup $width

# one half of the network: MB, MA1, MA2 on the left and MB_N, MA2_N, MA1_N
# on the right; mid_track and inner_track take the two middle nodes
proc network_half {side b_pin mid_track inner_track} {
    set top $sabl::inner

    sabl::box $side ndiff $sabl::foot_f $sabl::ndiff_bottom 2.995 $sabl::ndiff_top
    foreach gate {1.67 2.15 2.63} {
        sabl::gate $side $gate $sabl::gate_low 2.24 nfet $sabl::ndiff_bottom $sabl::ndiff_top
        sabl::pad $side $gate $sabl::row(U)
    }
    foreach contact {1.91 2.39 2.87} {
        sabl::cut $side ndiffc $contact {*}$sabl::ncut
    }

    # middle nodes
    sabl::box $side locali 1.745 0.66 2.075 1.38
    sabl::box $side locali 2.705 0.66 3.035 1.38
    sabl::via $side 1.91 $sabl::track($mid_track)
    sabl::via $side 2.87 $sabl::track($inner_track)

    # network top, tied under the diffusion to the cross device
    sabl::strap $side 2.39 [lindex $sabl::lane 0] 1.27
    sabl::box $side locali 2.305 [lindex $sabl::lane 0] [expr {$top + 0.085}] [lindex $sabl::lane 1]

    # B riser; the A risers come with their lines
    sabl::landing $side 1.68 1.91 2.90
    sabl::pin $side $b_pin 1.555 1.91 1.805 2.90
}

# frame
sabl::rail left  Y   A B
sabl::rail right Y_N B A
sabl::bridge
sabl::foot

# network
network_half left  B   low mid
network_half right B_N mid low
foreach riser [sabl::pair A A_N {{A_N left 2.16} {A left 2.64} {A_N right 2.16} {A right 2.64}}] {
    lassign $riser name side x high
    if {$side eq "left"} {
        sabl::pin left $name [expr {$x - 0.125}] 1.91 [expr {$x + 0.125}] $high
    }
}

# middle nodes cross; each line reaches over both network tops alike
sabl::run left 1.91 [expr {$width - 2.245}] $sabl::track(low)
sabl::run left 2.245 [expr {$width - 1.91}] $sabl::track(mid)

sabl::label {A input A_N input B input B_N input CLK input Y output Y_N output}
atr::rails
atr::wells
atr::implants
atr::finish
