# ---------------------------------------------------------------------------
# sabl.tcl -- shared frame of the SABL gates
# ---------------------------------------------------------------------------
# Sourced after template.tcl. Coordinates of a half are measured from that
# half's own outer edge, so the right half is the mirror image of the left.

namespace eval sabl {
    variable width  0
    variable axis   0
    variable inner  0
    variable pins

    # room on each side of the axis for the input crossings
    variable gap            0.48
    variable crossing       0.48

    # the first input rail's run beside the clock line: how far it reaches
    # past the outermost riser and how far it widens towards the clock line
    variable clock_reach    0.26
    variable clock_widen    0.09

    # device rows
    variable ndiff_bottom   0.60
    variable ndiff_top      1.25
    variable bridge_bottom  0.83
    variable pdiff_bottom   1.92
    variable pdiff_small    2.50
    variable pdiff_top      2.92
    variable gate_low       0.47
    variable gate_high      3.05

    # contact cut rows
    variable ncut           {0.66 1.19}
    variable pcut           {1.98 2.86}
    variable pcut_small     {2.56 2.86}

    # poly contact rows: A and B carry the cross wires, U the input pads and
    # H the B pads, whose li1 then meets the A riser beside it only around the
    # top track; the foot pad sits higher so that its implant keeps 0.27 from
    # the sense pad's and Magic draws no bridge of it beside the p contact,
    # and row H keeps 0.27 above the foot pad's implant for the same reason,
    # because a bridge there leaves a notch beside the next input pad
    variable row
    array set row {
        A   {1.44 1.61}
        B   {1.78 1.95}
        U   {1.99 2.16}
        H   {2.72 2.89}
        L   {1.44 1.61}
        foot {2.08 2.25}
    }

    # ends of the sense wires' rail-drawn pieces, from the axis
    variable own_end        0.635
    variable far_start      0.955

    # li1 lane under the n diffusion
    variable lane           {0.255 0.425}

    # met1 tracks
    variable track
    array set track {
        foot    0.555
        low     0.925
        mid     1.295
        sense   1.665
        clock   2.035
        upper   2.405
        top     2.775
    }

    # outer columns of a half
    variable out_y          0.26
    variable out_gate       0.50
    variable out_rail       0.74
    variable foot_gate      1.19
    variable foot_f         1.43
}

# ---------------------------------------------------------------------------
# mirrored drawing
# ---------------------------------------------------------------------------
proc sabl::setup {width} {
    set sabl::width $width
    set sabl::axis [expr {$width / 2.0}]
    set sabl::inner [expr {$sabl::axis - $sabl::gap - 0.58}]
    array unset sabl::pins
}

proc sabl::x {side x} {
    if {$side eq "left"} {return $x}
    return [expr {$sabl::width - $x}]
}

proc sabl::box {side layer x1 y1 x2 y2} {
    set a [sabl::x $side $x1]
    set b [sabl::x $side $x2]
    if {$a > $b} {lassign [list $a $b] b a}
    atr::rect $layer [format %.3f $a] $y1 [format %.3f $b] $y2
}

# ---------------------------------------------------------------------------
# device helpers
# ---------------------------------------------------------------------------
# gate poly from low to high, transistor where it crosses the diffusion rows
proc sabl::gate {side x low high args} {
    set x1 [expr {$x - 0.075}]
    set x2 [expr {$x + 0.075}]
    sabl::box $side poly $x1 $low $x2 $high
    foreach {type y1 y2} $args {
        sabl::box $side $type $x1 $y1 $x2 $y2
    }
}

proc sabl::cut {side layer x y1 y2} {
    sabl::box $side $layer [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
}

# li1 strap over a contact column
proc sabl::strap {side x y1 y2} {
    sabl::box $side locali [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
}

# poly contact with its pad; the pad runs from left to right edge
proc sabl::pad {side x cut {left ""} {right ""}} {
    lassign $cut y1 y2
    if {$left eq ""} {set left [expr {$x - 0.135}]}
    if {$right eq ""} {set right [expr {$x + 0.135}]}
    sabl::box $side poly $left [expr {$y1 - 0.08}] $right [expr {$y2 + 0.08}]
    sabl::cut $side polycont $x $y1 $y2
}

# li1 landing of a pin, 0.25 wide on a track
proc sabl::landing {side x y1 y2} {
    sabl::box $side locali [expr {$x - 0.125}] $y1 [expr {$x + 0.125}] $y2
}

# input pad on row H, its li1 on the track and the pin on that li1, which
# holds the top track's mcon; returns the pad's top edge, where the gate
# poly ends
proc sabl::high {side x name} {
    variable row
    lassign $row(H) y1 y2
    set bottom [expr {$y1 - 0.08}]
    set top [expr {$y2 + 0.08}]
    set track [expr {$x + 0.01}]
    sabl::pad $side $x $row(H)
    sabl::landing $side $track $bottom $top
    sabl::pin $side $name [expr {$track - 0.125}] $bottom [expr {$track + 0.125}] $top
    return $top
}

# mcon with its met1 pad
proc sabl::via {side x y} {
    sabl::cut $side viali $x [expr {$y - 0.085}] [expr {$y + 0.085}]
    sabl::box $side metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] \
        [expr {$x + 0.145}] [expr {$y + 0.115}]
}

# horizontal met1 on a track
proc sabl::run {side x1 x2 y} {
    sabl::box $side metal1 $x1 [expr {$y - 0.07}] $x2 [expr {$y + 0.07}]
}

proc sabl::pin {side name x1 y1 x2 y2} {
    set a [sabl::x $side $x1]
    set b [sabl::x $side $x2]
    if {$a > $b} {lassign [list $a $b] b a}
    set sabl::pins($name) [list [format %.3f $a] $y1 [format %.3f $b] $y2]
}

# ports in the order of the schematic
proc sabl::label {names} {
    foreach {name direction} $names {
        lassign $sabl::pins($name) x1 y1 x2 y2
        atr::pin $name $x1 $y1 $x2 $y2 $direction
    }
}

# ---------------------------------------------------------------------------
# one rail: precharge, cross-coupled pair, output inverter and its pin
# ---------------------------------------------------------------------------
# The sense wire runs on row A over this rail's own half and on row B over the
# other, where it lands on the far cross gate. sabl::swap joins the two
# pieces at the axis. This rail's own cross gate takes the other wire on row B.
proc sabl::rail {side output} {
    variable axis
    variable gap
    variable out_y
    variable out_gate
    variable out_rail
    variable ndiff_bottom
    variable ndiff_top
    variable bridge_bottom
    variable pdiff_bottom
    variable pdiff_small
    variable pdiff_top
    variable gate_low
    variable gate_high
    variable ncut
    variable pcut
    variable pcut_small
    variable row
    variable lane
    variable track
    variable own_end
    variable far_start

    set centre    [expr {$axis - $gap}]
    set sense     [expr {$centre - 1.06}]
    set cross     [expr {$centre - 0.82}]
    set inner     [expr {$centre - 0.58}]
    set charge    [expr {$centre - 1.30}]
    set supply    [expr {$centre - 1.54}]
    set clock_pin [expr {$centre - 1.44}]
    set cross_cut [expr {$centre - 0.64}]

    # output inverter
    sabl::box $side ndiff 0.135 $ndiff_bottom [expr {$out_rail + 0.125}] $ndiff_top
    sabl::box $side pdiff 0.135 $pdiff_bottom [expr {$out_rail + 0.125}] $pdiff_top
    sabl::gate $side $out_gate $gate_low $gate_high \
        nfet $ndiff_bottom $ndiff_top pfet $pdiff_bottom $pdiff_top
    sabl::cut $side ndiffc $out_y {*}$ncut
    sabl::cut $side ndiffc $out_rail {*}$ncut
    sabl::cut $side pdiffc $out_y {*}$pcut
    sabl::cut $side pdiffc $out_rail {*}$pcut
    sabl::box $side locali [expr {$out_rail - 0.165}] 0 [expr {$out_rail + 0.165}] [lindex $ncut 1]
    sabl::box $side locali [expr {$out_rail - 0.165}] [lindex $pcut 0] \
        [expr {$out_rail + 0.165}] $atr::row_height

    # output pin, 0.25 wide on the edge track
    sabl::landing $side 0.24 0.58 2.94
    sabl::pin $side $output 0.115 0.58 0.365 2.94

    # sense input of the inverter
    sabl::pad $side 0.62 $row(L) [expr {$out_gate - 0.075}] 0.755
    sabl::box $side locali 0.535 1.36 0.705 1.75
    sabl::via $side 0.62 $track(sense)

    # precharge and cross-coupled p devices
    sabl::box $side pdiff [expr {$supply - 0.125}] $pdiff_small [expr {$inner + 0.125}] $pdiff_top
    sabl::cut $side pdiffc $supply {*}$pcut_small
    sabl::cut $side pdiffc $sense {*}$pcut_small
    sabl::cut $side pdiffc $inner {*}$pcut_small
    sabl::strap $side $supply [expr {[lindex $pcut_small 0] - 0.08}] $atr::row_height
    sabl::strap $side $inner [expr {[lindex $pcut_small 0] - 0.08}] $atr::row_height
    sabl::gate $side $charge 1.91 $gate_high pfet $pdiff_small $pdiff_top
    sabl::pad $side $clock_pin $row(U) [expr {$clock_pin - 0.135}] [expr {$charge + 0.075}]
    sabl::landing $side $clock_pin 1.91 2.24
    sabl::via $side $clock_pin $track(clock)

    # cross-coupled n device, its top contact and the bridge diffusion to the axis
    sabl::box $side ndiff [expr {$sense - 0.125}] $ndiff_bottom [expr {$inner + 0.125}] $ndiff_top
    sabl::box $side ndiff [expr {$inner + 0.125}] $bridge_bottom $axis $ndiff_top
    sabl::cut $side ndiffc $sense {*}$ncut
    sabl::cut $side ndiffc $inner {*}$ncut
    sabl::strap $side $inner [lindex $lane 0] 1.27

    # cross gate, shared by the n and p device
    sabl::gate $side $cross $gate_low $gate_high \
        nfet $ndiff_bottom $ndiff_top pfet $pdiff_small $pdiff_top
    sabl::pad $side $cross_cut $row(B) [expr {$cross - 0.075}] [expr {$cross_cut + 0.135}]
    sabl::box $side locali [expr {$cross_cut - 0.165}] [lindex $row(B) 0] \
        [expr {$cross_cut + 0.085}] [lindex $row(B) 1]

    # sense node: strap, wire to the far cross gate, met1 to the inverter
    sabl::strap $side $sense [lindex $ncut 0] [expr {[lindex $pcut_small 1] + 0.08}]
    sabl::box $side locali [expr {$sense - 0.165}] [lindex $ncut 0] [expr {$sense + 0.165}] [lindex $ncut 1]
    lassign $row(A) y1 y2
    sabl::box $side locali [expr {$sense - 0.085}] $y1 [expr {$axis - $own_end}] $y2
    lassign $row(B) y1 y2
    sabl::box $side locali [expr {$axis + $far_start}] $y1 [expr {2 * $axis - $cross_cut + 0.085}] $y2
    sabl::via $side $sense $track(sense)
    sabl::run $side 0.62 $sense $track(sense)
}

# ---------------------------------------------------------------------------
# sense wires: trade rows at the axis
# ---------------------------------------------------------------------------
# The wire of the rail on side stays on li1. It drops below row A under the
# other wire's first mcon, rises to row B on the axis and steps above row B
# over the second mcon. The other wire hops over it on met1 between the rows,
# with its mcons as high and as low as F on the mid track and CLK allow.
# The hop adds F and CLK coupling to one wire only, so the li1 wire's met1
# sense run goes on towards the axis to match it.
proc sabl::swap {side} {
    variable axis
    variable gap
    variable row
    variable track
    variable own_end
    variable far_start

    set rise      $axis
    set hop_own   [expr {$axis - 0.38}]
    set hop_far   [expr {$axis + 0.70}]
    set dip_from  [expr {$axis - 0.805}]
    set stub_end  [expr {$axis - 0.665}]
    lassign $row(A) a_low a_high
    lassign $row(B) b_low b_high

    # wire on li1
    sabl::box $side locali $dip_from 1.285 [expr {$rise + 0.085}] 1.455
    sabl::box $side locali [expr {$rise - 0.085}] 1.285 [expr {$rise + 0.085}] $b_high
    sabl::box $side locali [expr {$rise - 0.085}] $b_low [expr {$hop_far - 0.255}] $b_high
    sabl::box $side locali [expr {$hop_far - 0.425}] 1.875 [expr {$axis + $far_start + 0.17}] 2.045
    sabl::run $side [expr {$axis - $gap - 1.06}] $stub_end $track(sense)

    # wire over it on met1
    sabl::box $side locali [expr {$axis - $far_start}] $b_low [expr {$hop_own + 0.085}] $b_high
    sabl::box $side locali [expr {$hop_own - 0.085}] 1.625 [expr {$hop_own + 0.085}] $b_high
    sabl::box $side locali [expr {$hop_far - 0.085}] $a_low [expr {$hop_far + 0.085}] 1.705
    sabl::via $side $hop_own 1.71
    sabl::via $side $hop_far 1.62
    sabl::box $side metal1 $hop_own 1.595 $hop_far 1.735
}

# ---------------------------------------------------------------------------
# bridge between the network tops, gate on VPWR
# ---------------------------------------------------------------------------
proc sabl::bridge {} {
    variable axis
    variable bridge_bottom
    variable ndiff_top
    sabl::gate left $axis [expr {$bridge_bottom - 0.13}] 2.85 nfet $bridge_bottom $ndiff_top
    sabl::pad left $axis {2.60 2.77}
    sabl::box left locali [expr {$axis - 0.165}] 2.60 [expr {$axis + 0.165}] $atr::row_height
}

# ---------------------------------------------------------------------------
# foot: one finger a side, the F line and the clock line
# ---------------------------------------------------------------------------
# line names the met1 track of F; a cell may free the foot track for its own
# network nodes.
proc sabl::foot {{line foot}} {
    variable width
    variable axis
    variable out_rail
    variable foot_gate
    variable foot_f
    variable ndiff_bottom
    variable ndiff_top
    variable gate_low
    variable ncut
    variable row
    variable track

    foreach side {left right} {
        sabl::box $side ndiff $out_rail $ndiff_bottom [expr {$foot_f + 0.125}] $ndiff_top
        sabl::gate $side $foot_gate $gate_low 2.24 nfet $ndiff_bottom $ndiff_top
        sabl::cut $side ndiffc $foot_f {*}$ncut
        sabl::strap $side $foot_f 0.47 [expr {max(1.27, $track($line) + 0.085)}]
        sabl::via $side $foot_f $track($line)
        sabl::pad $side $foot_gate $row(foot)
        sabl::landing $side 1.20 1.91 2.90
        sabl::via $side 1.20 $track(clock)
    }
    sabl::pin left CLK 1.075 1.91 1.325 2.90
    sabl::run left $foot_f [expr {$width - $foot_f}] $track($line)
    sabl::run left 1.20 [expr {$width - 1.20}] $track(clock)
}

# ---------------------------------------------------------------------------
# input pair: two lines that trade tracks at the axis
# ---------------------------------------------------------------------------
# Each rail lies on the top track beside VPWR over one half and on the upper
# track over the other, so both see the same rail, clock line and risers.
# The second rail passes under the first's jog on li1, below the bridge tie.
# Which rail goes second is a cell's choice: the crossing adds about 0.1 fF
# to VPWR, and a cell gives it to the rail that has less from its risers.
# In both gates that rail has its gates beside B's and B_N's and, even with
# the B pads on row H, about 0.18 fF more than the other, from B, B_N and the
# under-pass. The first rail's run beside the clock line therefore reaches
# clock_reach past the outermost riser and widens by clock_widen, which adds
# clock coupling and not the supply coupling that the balance bench would
# measure. It stops about 0.06 fF short of the second rail. One rail of B
# rises with every edge of the pair and then draws no charge through its
# coupling to the second rail, so the two rails load their driver alike.
# Risers are {name side x}, x from that side's edge. low is the foot of the
# li1 under-pass. It must stay at or below 2.23, inside the router stub on the
# axis, and at or above 2.215, clear of the step of the sense wire below it.
proc sabl::pair {first second risers {low 2.23}} {
    variable axis
    variable track
    variable crossing
    variable clock_reach
    variable clock_widen

    set on(left,$first)   top
    set on(right,$first)  upper
    set on(left,$second)  upper
    set on(right,$second) top

    # every riser reaches the top track, so that the two rails' risers match
    set outer $axis
    set drawn {}
    foreach riser $risers {
        lassign $riser name side x
        set high 2.90
        sabl::landing $side $x 1.91 $high
        sabl::via $side $x $track($on($side,$name))
        set outer [expr {min($outer, $x)}]
        lappend drawn [list $name $side $x $high]
    }

    # first rail: a met1 jog on the axis, the run beside the clock line
    # reaching out and widened
    set reach [expr {$outer - $clock_reach}]
    sabl::run left $outer $axis $track(top)
    sabl::run right $reach $axis $track(upper)
    sabl::thicken right $reach $axis $clock_widen
    sabl::box left metal1 [expr {$axis - 0.07}] [expr {$track(upper) - 0.07}] \
        [expr {$axis + 0.07}] [expr {$track(top) + 0.07}]

    # second rail: vias either side of the jog, li1 between them, each piece
    # wide enough for a router's mcon where it meets a li1 track
    set near [expr {$axis - $crossing}]
    sabl::run left $outer $near $track(upper)
    sabl::run right $outer $near $track(top)
    sabl::via left $near $track(upper)
    sabl::via right $near $track(top)
    sabl::landing left $near $low 2.53
    sabl::landing right $near $low 2.90
    sabl::box left locali [expr {$near - 0.125}] $low [expr {2 * $axis - $near + 0.125}] \
        [expr {$low + 0.17}]
    sabl::landing left $axis 2.15 2.40
    return $drawn
}

# ---------------------------------------------------------------------------
# clock coupling of one input rail
# ---------------------------------------------------------------------------
# The upper-track run on side grows by amount towards the clock line from x1
# to x2, and stops clear of the rail's clock via.
proc sabl::thicken {side x1 x2 amount} {
    variable axis
    variable gap
    variable track

    set bottom [expr {$track(upper) - 0.07 - $amount}]
    if {$bottom < $track(clock) + 0.07 + 0.14 - 1e-9} {
        error "sabl::thicken: $amount um brings the run within 0.14 of the clock line"
    }
    set via [expr {$axis - $gap - 1.44}]
    set clear [expr {0.145 + 0.14}]
    foreach {from to} [list $x1 [expr {$via - $clear}] [expr {$via + $clear}] $x2] {
        if {$to > $from} {
            sabl::box $side metal1 $from $bottom $to $track(upper)
        }
    }
}
