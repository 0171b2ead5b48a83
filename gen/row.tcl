# ======================================================================
# row.tcl                Abutted rows of bias, slices and termination
# ======================================================================

namespace eval bdrv {
    # slice order of the style test row, in which every ordered pair of
    # styles, each style beside itself included, abuts exactly once
    variable style_pairs {
        plain plain island plain typea plain typeb island island
        typea island typeb typea typea typeb typeb plain
    }
}

# ----------------------------------------------------------------------
# Cells of a row
# ----------------------------------------------------------------------

# Draws the slice of every style at the sizes of raw, each under its
# library name. Returns the pitch and the tracks, which all styles share.
proc bdrv::draw_styles {raw} {
    variable styles
    foreach style $styles {
        set params [check_params [dict replace $raw style $style]]
        lassign [draw_slice bdrv_slice_$style $params] width height tracks
    }
    return [list $width $tracks]
}

# Cell names and widths, left to right, of a row of the given cells;
# bdrv_bias is as wide as a slice
proc bdrv::row_cells {names slice_width} {
    variable term_width
    set cells {}
    foreach cell $names {
        lappend cells $cell [expr {$cell eq "bdrv_term" ? $term_width : $slice_width}]
    }
    return $cells
}

# ----------------------------------------------------------------------
# Row
# ----------------------------------------------------------------------

# Draws a row in cell `name` from cells, the names and widths from
# row_cells, each already drawn in memory, abutted left to right and
# flattened. The D pins of the slices are joined by a metal2 strap along
# the bottom edge to one D pin, and VBIAS stays inside the row with no
# pin. Every bdrv_term keeps its centre tap as a pin, named in order
# from taps, and pads gives the direction of PADP and PADN. Returns the
# width and height.
proc bdrv::draw_row {name cells tracks {taps CT} {pads inout}} {
    random seed 1
    cellname create ${name}_draw
    load ${name}_draw

    lassign [row_place $cells] width slices terms
    row_strap $slices

    flatten -nolabels $name
    load $name
    row_pins $tracks $width $slices $terms $taps $pads
    return [list $width [dict get $tracks height]]
}

# Places the cells side by side. Returns the row width, the x and width
# of every slice, and the x of every bdrv_term.
proc bdrv::row_place {cells} {
    set x 0
    set slices {}
    set terms {}
    foreach {cell cell_width} $cells {
        box values [snap $x] 0 [snap $x] 0
        getcell $cell
        if {[string match bdrv_slice_* $cell]} { lappend slices [list $x $cell_width] }
        if {$cell eq "bdrv_term"} { lappend terms $x }
        set x [expr {$x + $cell_width}]
    }
    return [list $x $slices $terms]
}

# One D for every slice: metal2 from the first D pin to the last
proc bdrv::row_strap {slices} {
    variable d_x
    variable rail_width
    set rail [expr {$rail_width / 2.0}]
    set first [expr {[lindex $slices 0 0] + $d_x}]
    set last [expr {[lindex $slices end 0] + $d_x}]
    rect metal2 [expr {$first - $rail}] 0 [expr {$last + $rail}] 0.6
}

# D on the first slice, the frame's tracks with the pad labels on the
# first slice, a CT pin on every bdrv_term, and the axis ports
proc bdrv::row_pins {tracks width slices terms taps pads} {
    variable d_x
    variable rail_width
    if {[llength $taps] != [llength $terms]} {
        error "row: [llength $terms] bdrv_term cells, but the tap pins are '$taps'"
    }

    set rail [expr {$rail_width / 2.0}]
    lassign [lindex $slices 0] first slice_width
    set d [expr {$first + $d_x}]
    pin D metal2 [expr {$d - $rail}] 0 [expr {$d + $rail}] 0.6 input signal
    frame_pins $tracks $width [list PADP $pads PADN $pads] \
        [list [expr {$first + 0.3}] [expr {$first + $slice_width - 0.3}]]

    foreach tap $taps term_x $terms {
        pin $tap metal5 [expr {$term_x + 0.5}] 0 [expr {$term_x + 1.3}] 1.2 inout signal
    }
    row_axis_pins $tracks $first
}

# IOVSS and IOVDD ports on the first slice's spines where they cross the
# axis, made last. The RC extraction puts a net's one port node at the
# last port made, and the straps' labels would put it on one half, so
# the other half of every slice would reach it through a spine and the
# common-mode level would step between the two states.
proc bdrv::row_axis_pins {tracks first} {
    set axis [dict get $tracks axis]
    foreach {net use} {IOVSS ground IOVDD power} {
        lassign [dict get $tracks spines $net] x0 x1
        pin $net metal3 [expr {$first + $x0}] [expr {$axis - 0.5}] [expr {$first + $x1}] \
            [expr {$axis + 0.5}] inout $use
    }
}
