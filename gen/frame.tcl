# ======================================================================
# frame.tcl              Rail tracks shared by slices, bias and termination
# ======================================================================

# ----------------------------------------------------------------------
# Tracks
# ----------------------------------------------------------------------

# Rows of every strap that runs along a row of cells, in um from the
# bottom edge, from a slice's half and band: VBIAS on the axis, IOVDD and
# IOVSS TopMetal1 straps of both halves, VDD and VSS on metal2 and
# TopMetal1, and the pad straps on metal5 and TopMetal1. The slice's
# IOVSS and IOVDD spines (x in the slice) go with them for the axis
# ports of a row.
proc bdrv::slice_tracks {half band height hb width} {
    variable rail_width
    set top [expr {2 * ($height + $hb)}]
    set axis [expr {$height + $hb}]
    set rail [expr {$rail_width / 2.0}]
    set tracks [dict create height $top axis $axis \
        VBIAS [list [expr {$axis - $rail}] [expr {$axis + $rail}]] \
        spines [dict create IOVSS [dict get $half spine_left] IOVDD [dict get $half spine_right]]]

    foreach {net key} {IOVDD iovdd_top IOVSS iovss} {
        lassign [dict get $half $key] y0 y1
        dict set tracks $net [list [list [expr {$height - $y1}] [expr {$height - $y0}]] \
            [list [expr {$top - $height + $y0}] [expr {$top - $height + $y1}]]]
    }
    foreach {net key} {VDD vdd VSS vss} {
        lassign [dict get $band $key] y0 y1
        lassign [dict get $band ${key}_top] t0 t1
        dict set tracks $net [dict create \
            metal2 [list [expr {$axis + $y0}] [expr {$axis + $y1}]] \
            metal6 [list [expr {$axis + $t0}] [expr {$axis + $t1}]]]
    }
    lassign [dict get $half pad_lower] m0 m1
    lassign [dict get $half pad_top] t0 t1
    dict set tracks PADP [dict create \
        metal5 [list [expr {$top - $height + $m0}] [expr {$top - $height + $m1}]] \
        metal6 [list [expr {$top - $height + $t0}] [expr {$top - $height + $t1}]]]
    dict set tracks PADN [dict create \
        metal5 [list [expr {$height - $m1}] [expr {$height - $m0}]] \
        metal6 [list [expr {$height - $t1}] [expr {$height - $t0}]]]
    return $tracks
}

# ----------------------------------------------------------------------
# Joins
# ----------------------------------------------------------------------

# In a cell without output devices the tracks join nothing by themselves.
# This joins each pad strap's metal5 to its TopMetal1 at one 2 um spot
# (see pad_spot), each VDD and VSS
# rail to its TopMetal1, and the two IOVDD straps by a metal3 spine at the
# right edge. VDD and VSS stacks lie within range (default: 2.6 um from
# either edge) and keep clear of the spans in keep_out.
proc bdrv::frame_joins {tracks width {keep_out {}} {range {}}} {
    if {$range eq ""} { set range [list 2.6 [expr {$width - 2.6}]] }
    variable lower_inset
    foreach net {PADP PADN} {
        lassign [dict get $tracks $net metal5] m0 m1
        lassign [dict get $tracks $net metal6] t0 t1
        set x [expr {$width / 2.0}]
        rect via5 [expr {$x - 1.0}] [expr {max($m0, $t0) + 0.32}] [expr {$x + 1.0}] \
            [expr {min($m1, $t1) - 0.32}]
    }
    foreach net {VDD VSS} {
        lassign [dict get $tracks $net metal2] y0 y1
        foreach x [stack_positions {*}$range $keep_out] {
            stack 2 6 $x $y0 [expr {$x + 1.5}] $y1
        }
    }
    set spine [list [expr {$width - 2.3}] [expr {$width - $lower_inset - 0.2}]]
    lassign [dict get $tracks IOVDD] lower upper
    rect metal3 [lindex $spine 0] [lindex $lower 0] [lindex $spine 1] [lindex $upper 1]
    foreach rows [list $lower $upper] {
        strap_stack 3 [list [lindex $spine 0] [expr {[lindex $spine 1] - [lindex $spine 0]}]] {*}$rows
    }
}

# ----------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------

# Paints every track over the cell width as a pin; VBIAS only where
# directions names it, because a row keeps it inside. Pad straps keep
# their metal5 0.3 um short of the cell edges, so that TopMetal1 alone
# carries the row current between cells; a row labels the metal5 of one
# of its cells, pad_span, rather than join them all. directions gives the
# class of VBIAS, PADP and PADN; supplies are inout. A port is made from a
# spot where only its own label lies, and an inner shape's port before
# the one over it.
proc bdrv::frame_pins {tracks width directions {pad_span {}}} {
    set spot [expr {$width / 2.0}]
    if {[dict exists $directions VBIAS]} {
        lassign [dict get $tracks VBIAS] y0 y1
        pin VBIAS metal4 0 $y0 $width $y1 [dict get $directions VBIAS] signal
    }

    foreach {net use} {IOVDD power IOVSS ground} {
        foreach rows [dict get $tracks $net] {
            lassign $rows y0 y1
            pin $net metal6 0 $y0 $width $y1 inout $use [list $spot [expr {($y0 + $y1) / 2.0}]]
        }
    }

    foreach {net use} {VDD power VSS ground} {
        lassign [dict get $tracks $net metal2] y0 y1
        pin $net metal2 0 $y0 $width $y1 inout $use
        lassign [dict get $tracks $net metal6] t0 t1
        set y [expr {$t0 < $y0 - 0.2 ? $t0 + 0.1 : $t1 - 0.2}]
        pin $net metal6 0 $t0 $width $t1 inout $use [list $spot $y]
    }

    set inset 0.3
    if {$pad_span eq ""} { set pad_span [list $inset [expr {$width - $inset}]] }
    foreach net {PADP PADN} {
        lassign [dict get $tracks $net metal5] m0 m1
        lassign [dict get $tracks $net metal6] t0 t1
        set class [dict get $directions $net]
        pin $net metal5 [lindex $pad_span 0] $m0 [lindex $pad_span 1] $m1 $class signal
        set y [expr {$t1 > $m1 ? $t1 - 0.2 : $t0 + 0.1}]
        pin $net metal6 0 $t0 $width $t1 $class signal [list $spot $y]
    }
}
