# ======================================================================
# term.tcl               Termination: two rppd arms and the centre tap
# ======================================================================

namespace eval bdrv {
    # each arm: rppd width and length. The width carries the row's
    # 42.35 mA at the kit's 1.2 mA/um and holds 142 head contacts in one
    # row; the length gives 50 ohm.
    variable term_arm {49 8.57}
    variable term_width 54.24

    # centre tap stripes on metal3 and metal5 over the heads, each under
    # the 30 um slit limit: count and space
    variable term_stripes {2 1.0}
}

# ----------------------------------------------------------------------
# Termination
# ----------------------------------------------------------------------

# Draws bdrv_term in cell `name` on the tracks of a slice: the PADP arm
# under the PADP strap, the PADN arm over the PADN strap, and the centre
# tap between their inner heads on stripes across the middle of the
# cell. Returns the width and height.
proc bdrv::draw_term {name tracks} {
    variable term_arm
    variable term_width
    random seed 1
    cellname create ${name}_draw
    load ${name}_draw
    set width $term_width
    lassign $term_arm w l
    set x [expr {($width - $w - 1.12) / 2.0}]

    # arms, each head next to its pad strap
    set padp_y0 [lindex [dict get $tracks PADP metal5] 0]
    set padn_y1 [lindex [dict get $tracks PADN metal5] 1]
    set upper [term_arm PADP_arm $x [expr {$padp_y0 - 2.0 - $l - 1.415}] $w $l]
    set lower [term_arm PADN_arm $x [expr {$padn_y1 + 2.0 - 0.565}] $w $l]
    term_to_pad [dict get $upper span] [dict get $upper top] $padp_y0
    term_to_pad [dict get $lower span] [dict get $lower bottom] $padn_y1

    # centre tap between the inner heads, and its pin on the bottom edge
    # the stripes keep the wide-line space (M3.f, 0.6 um) from the frame's
    # IOVDD spine at the right edge
    lassign [dict get $lower span] s0 s1
    set stripes [term_stripes [list $s0 [expr {min($s1, $width - 2.3 - 0.7)}]] \
        [lindex [dict get $lower top] 1] [lindex [dict get $upper bottom] 0]]
    term_pin $x [dict get $lower top] $stripes

    # guard rings to the inner IOVSS straps, at the left margin beside
    # the stripes
    set tie_x 0.6
    term_ring $tie_x [dict get $lower ring_top] [lindex [dict get $tracks IOVSS] 0]
    term_ring $tie_x [dict get $upper ring_bottom] [lindex [dict get $tracks IOVSS] 1]

    # Pad straps twice as wide on TopMetal1, inwards, so that their
    # metal5 takes little of a row's current passing along the row
    lassign [dict get $tracks PADP metal6] t0 t1
    rect metal6 0 [expr {$t0 - 3.0}] $width $t1
    lassign [dict get $tracks PADN metal6] t0 t1
    rect metal6 0 $t0 $width [expr {$t1 + 3.0}]
    foreach {net edge} [list PADP [expr {[lindex [dict get $tracks PADP metal6] 0] - 3.0}] \
                             PADN [expr {[lindex [dict get $tracks PADN metal6] 1] + 3.0}]] {
        term_wide_strap [dict get $upper span] [dict get $lower span] $net $edge $tracks
    }

    frame_joins $tracks $width {} {0.5 2.0}
    flatten -nolabels $name
    load $name
    frame_pins $tracks $width {VBIAS inout PADP inout PADN inout}
    pin CT metal5 0.5 0 1.3 1.2 inout signal
    return [list $width [dict get $tracks height]]
}

# One arm with its corner at (x, y); returns the rows of its head strips
# (metal2) and of its guard ring's inner strips
proc bdrv::term_arm {cell x y w l} {
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    magic::gencell sg13g2::rppd $cell w $w l $l bar 0
    return [dict create x0 [expr {$x + 0.63}] x1 [expr {$x + $w + 0.49}] \
        bottom [list [expr {$y + 0.565}] [expr {$y + 0.935}]] \
        top [list [expr {$y + $l + 1.045}] [expr {$y + $l + 1.415}]] \
        ring_bottom [expr {$y - 0.08}] ring_top [expr {$y + $l + 2.06}] \
        span [list [expr {$x + 0.63}] [expr {$x + $w + 0.49}]]]
}

# A head to its pad strap: via2 along the head strip, metal3 and metal4
# plates from the head to the strap, and via4 into the strap's metal5
proc bdrv::term_to_pad {span head strap_edge} {
    lassign $span x0 x1
    lassign $head y0 y1
    rect via2 $x0 [expr {$y0 + 0.045}] $x1 [expr {$y1 - 0.045}]
    if {$y0 < $strap_edge} {
        set plate [list $x0 $y0 $x1 [expr {$strap_edge + 1.0}]]
        set landing [list $x0 $strap_edge $x1 [expr {$strap_edge + 1.0}]]
    } else {
        set plate [list $x0 [expr {$strap_edge - 1.0}] $x1 $y1]
        set landing [list $x0 [expr {$strap_edge - 1.0}] $x1 $strap_edge]
    }
    rect metal3 {*}$plate
    cut_area via3 {*}$plate
    rect metal4 {*}$plate
    cut_area via4 {*}$landing
}

# Centre tap stripes on metal3 and metal5 from the lower arm's inner
# head (y0) to the upper arm's (y1), covering the heads' whole span, so
# that no head strip carries current along itself. Each head meets the
# stripes through via2 along it and a metal4 pad under each stripe.
# Returns the stripes' x spans.
proc bdrv::term_stripes {span y0 y1} {
    variable term_stripes
    lassign $term_stripes count space
    lassign $span x0 x1
    set stripe [expr {($x1 - $x0 - ($count - 1) * $space) / $count}]
    set stripes {}
    for {set i 0} {$i < $count} {incr i} {
        set left [expr {$x0 + $i * ($stripe + $space)}]
        lappend stripes [list $left [expr {$left + $stripe}]]
    }
    foreach span $stripes {
        lassign $span s0 s1
        rect metal3 $s0 [expr {$y0 - 0.37}] $s1 [expr {$y1 + 0.37}]
        rect metal5 $s0 [expr {$y0 - 0.37}] $s1 [expr {$y1 + 0.37}]
        foreach end [list [list [expr {$y0 - 0.37}] [expr {$y0 + 1.5}]] \
                          [list [expr {$y1 - 1.5}] [expr {$y1 + 0.37}]]] {
            rect metal4 $s0 [lindex $end 0] $s1 [lindex $end 1]
            cut_area via3 $s0 [lindex $end 0] $s1 [lindex $end 1]
            cut_area via4 $s0 [lindex $end 0] $s1 [lindex $end 1]
        }
        rect via2 $s0 [expr {$y0 - 0.37 + 0.045}] $s1 [expr {$y0 - 0.045}]
        rect via2 $s0 [expr {$y1 + 0.045}] $s1 [expr {$y1 + 0.37 - 0.045}]
    }
    return $stripes
}

# TopVia1 from the metal4 and metal5 plates of a head to the widened
# TopMetal1 pad strap, over the part that the widening adds
proc bdrv::term_wide_strap {upper lower net edge tracks} {
    if {$net eq "PADP"} {
        lassign $upper x0 x1
        set m0 [lindex [dict get $tracks PADP metal5] 0]
        rect metal5 $x0 [expr {$edge + 0.1}] $x1 $m0
        rect via5 $x0 [expr {$edge + 0.42}] $x1 [expr {$m0 - 0.1}]
    } else {
        lassign $lower x0 x1
        set m1 [lindex [dict get $tracks PADN metal5] 1]
        rect metal5 $x0 $m1 $x1 [expr {$edge - 0.1}]
        rect via5 $x0 [expr {$m1 + 0.1}] $x1 [expr {$edge - 0.42}]
    }
}

# CT pin on the bottom edge: metal4 from the first stripe's lower end,
# left of the arms and down under the PADN strap, to a metal5 pad
proc bdrv::term_pin {x head stripes} {
    lassign [lindex $stripes 0] s0 s1
    set y [lindex $head 0]
    rect metal4 0.5 [expr {$y + 0.6}] $s1 [expr {$y + 1.4}]
    rect metal4 0.5 0 1.3 [expr {$y + 1.4}]
    rect via4 0.5 0.1 1.3 1.1
}

# Guard ring strip at ring_y to an inner IOVSS strap, on a metal2 run at
# x clear of the centre tap stripes
proc bdrv::term_ring {x ring_y strap} {
    lassign $strap s0 s1
    stack 1 2 $x [expr {$ring_y - 0.16}] [expr {$x + 1.5}] [expr {$ring_y + 0.16}]
    rect metal2 $x [tcl::mathfunc::min $ring_y $s0] [expr {$x + 1.5}] [tcl::mathfunc::max $ring_y $s1]
    stack 2 6 $x $s0 [expr {$x + 1.5}] $s1
}
