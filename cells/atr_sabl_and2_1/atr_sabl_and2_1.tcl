# ---------------------------------------------------------------------------
# atr_sabl_and2_1.tcl -- layout of the SABL AND/NAND gate
# ---------------------------------------------------------------------------
set here [file dirname [info script]]
source [file join $here .. .. tech template.tcl]
source [file join $here .. .. tech sabl.tcl]

# variants; a caller that draws another network sets these first
if {![info exists spare_fingers]} {set spare_fingers 2}
if {![info exists keep_mk]}       {set keep_mk       0}

# The left lane runs 0.57 past the first T contact, under MB, so that T
# carries the wiring load that MA_N at the far end of its strip puts on T_N;
# retune it from the extracted T and T_N whenever the network or frame changes.
if {![info exists lane_reach]}    {set lane_reach    0.57}

# ---------------------------------------------------------------------------
# network strips
# ---------------------------------------------------------------------------
# Each strip starts at the foot's F contact and runs towards the axis. A gate
# is {g NET}, a contact {c ROLE}; a spare finger alternates the top with its
# floating node. An odd spare count on the right ends on P_N, so MA_N gets a
# top contact of its own past a diffusion break.
proc spares {top floating gate count} {
    set items {}
    for {set finger 1} {$finger <= $count} {incr finger} {
        lappend items [list g $gate]
        lappend items [list c [expr {$finger % 2 ? $floating : $top}]]
    }
    return $items
}

set left [list {g B} {c M} {g A} {c T} {*}[spares T P A_N $spare_fingers]]
set right {}
if {$keep_mk} {
    lappend right {g VPWR} {c K}
}
lappend right {g B_N} {c T_N} {*}[spares T_N P_N A $spare_fingers]
if {$spare_fingers % 2} {
    lappend right {b} {c T_N}
}
lappend right {g A_N} {c M}

# contact and gate positions, 0.48 apart on the pad tracks
proc place {items} {
    set x $sabl::foot_f
    set placed {}
    foreach item $items {
        switch [lindex $item 0] {
            g {set x [expr {$x + 0.24}]}
            c {set x [expr {$x + 0.24}]}
            b {set x [expr {$x + 0.72}]; continue}
        }
        lappend placed [list {*}$item $x]
    }
    return $placed
}

proc strip_end {placed} {
    return [expr {[lindex $placed end end] + 0.125}]
}

# smallest odd site count that keeps the centre clear of both strips
set reach [expr {max([strip_end [place $left]], [strip_end [place $right]]) + 0.27 + 1.185
                 + $sabl::gap}]
set sites [expr {int(ceil($reach / 0.24 - 1e-9))}]
if {$sites % 2 == 0} {incr sites}

set width [atr::begin atr_sabl_and2_1 $sites]
sabl::setup $width

# ---------------------------------------------------------------------------
# one strip: diffusion, gates with their risers, contacts with their ties
# ---------------------------------------------------------------------------
proc strip {side items {reach 0}} {
    set placed [place $items]
    set top $sabl::inner
    set tops {}
    set ties {}
    set risers {}
    set floating {}

    # diffusion, split at a break
    set from $sabl::foot_f
    set previous ""
    foreach item [concat $placed {{end end 0}}] {
        lassign $item kind name x
        if {$kind eq "c" || $kind eq "end"} {
            if {$previous ne "" && $kind eq "c" && $x - $previous > 0.50} {
                sabl::box $side ndiff [expr {$from - 0.125}] $sabl::ndiff_bottom \
                    [expr {$previous + 0.125}] $sabl::ndiff_top
                set from $x
            }
            if {$kind eq "end"} {
                sabl::box $side ndiff [expr {$from - 0.125}] $sabl::ndiff_bottom \
                    [expr {$previous + 0.125}] $sabl::ndiff_top
            }
            set previous $x
        }
    }

    foreach item $placed {
        lassign $item kind name x
        if {$kind eq "g" && $name eq "VPWR"} {
            # MK's poly runs up to a contact at the rail; a li1 riser would
            # run beside B_N alone and couple it to VPWR
            sabl::gate $side $x $sabl::gate_low 3.145 nfet $sabl::ndiff_bottom $sabl::ndiff_top
            sabl::box $side poly [expr {$x - 0.165}] 2.875 [expr {$x + 0.165}] 3.145
            sabl::cut $side polycont $x 2.925 3.095
            sabl::box $side locali [expr {$x - 0.165}] 2.925 [expr {$x + 0.165}] $atr::row_height
        } elseif {$kind eq "g" && $name in {B B_N}} {
            # B's pad and pin on row H
            set pad_top [sabl::high $side $x $name]
            sabl::gate $side $x $sabl::gate_low $pad_top nfet $sabl::ndiff_bottom $sabl::ndiff_top
        } elseif {$kind eq "g"} {
            sabl::gate $side $x $sabl::gate_low 2.24 nfet $sabl::ndiff_bottom $sabl::ndiff_top
            sabl::pad $side $x $sabl::row(U)
            lappend risers [list $name $side [expr {$x + 0.01}]]
        } else {
            sabl::cut $side ndiffc $x {*}$sabl::ncut
            switch $name {
                T - T_N {
                    sabl::strap $side $x [lindex $sabl::lane 0] 1.27
                    lappend tops $x
                }
                M {
                    sabl::box $side locali [expr {$x - 0.165}] 0.66 [expr {$x + 0.165}] 1.38
                    sabl::via $side $x $sabl::track(low)
                    lappend ties $x
                }
                default {
                    sabl::box $side locali [expr {$x - 0.165}] 0.66 [expr {$x + 0.165}] 1.38
                    if {$name in {P P_N}} {lappend floating $x}
                }
            }
        }
    }

    # floating spare contacts joined on the mid track, one device a strip
    if {[llength $floating] > 1} {
        foreach x $floating {
            sabl::via $side $x $sabl::track(mid)
        }
        sabl::run $side [lindex $floating 0] [lindex $floating end] $sabl::track(mid)
    }

    # network top, tied under the diffusion to the cross device
    set first [expr {[lindex [lsort -real $tops] 0] - $reach}]
    sabl::box $side locali [expr {$first - 0.085}] [lindex $sabl::lane 0] \
        [expr {$top + 0.085}] [lindex $sabl::lane 1]
    return [list $risers $ties]
}

# ---------------------------------------------------------------------------
# cell
# ---------------------------------------------------------------------------
sabl::rail left  Y
sabl::rail right Y_N
sabl::swap right
sabl::bridge
sabl::foot

lassign [strip left $left $lane_reach] left_risers left_ties
lassign [strip right $right] right_risers right_ties

# input lines over both strips, trading tracks at the axis
set risers [concat $left_risers $right_risers]
set drawn [sabl::pair A_N A $risers]

# pins on the leftmost riser of each A rail; B's are on their pads
foreach name {A A_N} {
    set found {}
    foreach riser $drawn {
        lassign $riser net side x high
        if {$net ne $name} continue
        lappend found [list [expr {$side eq "left" ? $x : $width - $x}] $high]
    }
    lassign [lindex [lsort -real -index 0 $found] 0] x high
    sabl::pin left $name [expr {$x - 0.125}] 1.91 [expr {$x + 0.125}] $high
}

# M joins MA and MB on the left to MA_N on the right; the line runs on over
# the right network top as it does over the left one
sabl::run left [lindex $left_ties 0] [expr {$width - 2.245}] $sabl::track(low)

sabl::label {A input A_N input B input B_N input CLK input Y output Y_N output}
atr::rails
atr::wells
atr::implants
atr::finish
