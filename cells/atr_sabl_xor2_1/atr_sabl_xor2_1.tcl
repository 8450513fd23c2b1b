# ---------------------------------------------------------------------------
# atr_sabl_xor2_1.tcl -- layout of the SABL XOR/XNOR gate
# ---------------------------------------------------------------------------
set here [file dirname [info script]]
source [file join $here .. .. tech template.tcl]
source [file join $here .. .. tech sabl.tcl]

set width [atr::begin atr_sabl_xor2_1 21]
sabl::setup $width

# one half of the network: MB, MA1, MA2 on the left and MB_N, MA2_N, MA1_N
# on the right. The outer middle node leaves on the foot track, the inner one
# on the low track.
proc network_half {side b_pin} {
    set top $sabl::inner

    sabl::box $side ndiff $sabl::foot_f $sabl::ndiff_bottom 2.995 $sabl::ndiff_top
    set pad_top [sabl::high $side 1.67 $b_pin]
    sabl::gate $side 1.67 $sabl::gate_low $pad_top nfet $sabl::ndiff_bottom $sabl::ndiff_top
    foreach gate {2.15 2.63} {
        sabl::gate $side $gate $sabl::gate_low 2.24 nfet $sabl::ndiff_bottom $sabl::ndiff_top
        sabl::pad $side $gate $sabl::row(U)
    }
    foreach contact {1.91 2.39 2.87} {
        sabl::cut $side ndiffc $contact {*}$sabl::ncut
    }

    # middle nodes
    sabl::box $side locali 1.745 0.47 2.075 1.27
    sabl::box $side locali 2.705 0.66 3.035 1.27
    sabl::via $side 1.91 $sabl::track(foot)
    sabl::via $side 2.87 $sabl::track(low)

    # network top, tied under the diffusion to the cross device
    sabl::strap $side 2.39 [lindex $sabl::lane 0] 1.27
    sabl::box $side locali 2.305 [lindex $sabl::lane 0] [expr {$top + 0.085}] [lindex $sabl::lane 1]
}

# frame, F on the mid track. S_N keeps to li1 at the swap: with S there
# instead, the precharge NED at tt was 1.06% against 1.01%.
sabl::rail left  Y
sabl::rail right Y_N
sabl::swap right
sabl::bridge
sabl::foot mid

# network
network_half left  B
network_half right B_N
set risers {{A_N left 2.16} {A left 2.64} {A_N right 2.16} {A right 2.64}}
foreach riser [sabl::pair A A_N $risers] {
    lassign $riser name side x high
    if {$side eq "left"} {
        sabl::pin left $name [expr {$x - 0.125}] 1.91 [expr {$x + 0.125}] $high
    }
}

# middle nodes trade tracks at the axis
# N1 leaves the left half on the foot track and enters the right on the low
# track, N2 the other way round, so each node lies beside VGND over one half
# and beside F over the other. N1 jogs in met1 on the axis and N2 passes
# under it on li1, below the bridge diffusion.
set axis $sabl::axis
set foot $sabl::track(foot)
set low $sabl::track(low)
set under 0.40

sabl::run left 1.91 $axis $foot
sabl::run right 2.87 $axis $low
sabl::box left metal1 [expr {$axis - 0.07}] [expr {$foot - 0.07}] \
    [expr {$axis + 0.07}] [expr {$low + 0.07}]

sabl::run left 2.87 [expr {$axis - $under}] $low
sabl::run right 1.91 [expr {$axis - $under}] $foot
sabl::via left [expr {$axis - $under}] $low
sabl::via right [expr {$axis - $under}] $foot
sabl::strap left [expr {$axis - $under}] [expr {$foot - 0.085}] [expr {$low + 0.085}]
sabl::box left locali [expr {$axis - $under - 0.085}] [expr {$foot - 0.085}] \
    [expr {$axis + $under + 0.085}] [expr {$foot + 0.085}]

sabl::label {A input A_N input B input B_N input CLK input Y output Y_N output}
atr::rails
atr::wells
atr::implants
atr::finish
