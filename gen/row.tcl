# ======================================================================
# row.tcl                Abutted row of bias, slices and termination
# ======================================================================

# Draws a row in cell `name`: bdrv_bias (as wide as a slice), count
# slices of the drawn slice cell, then bdrv_term, each already drawn in
# memory, abutted left to
# right and flattened. The D pins of the slices are joined by a metal2
# strap along the bottom edge to one D pin, and VBIAS stays inside the
# row with no pin. Returns the width and height.
proc bdrv::draw_row {name slice slice_width count tracks} {
    variable d_x
    variable rail_width
    random seed 1
    cellname create ${name}_draw
    load ${name}_draw

    variable term_width
    set cells [concat [list bdrv_bias $slice_width] [lrepeat $count $slice $slice_width] \
        [list bdrv_term $term_width]]
    set x 0
    set d_pins {}
    foreach {cell cell_width} $cells {
        box values [snap $x] 0 [snap $x] 0
        getcell $cell
        if {$cell eq $slice} { lappend d_pins [expr {$x + $d_x}] }
        set x [expr {$x + $cell_width}]
    }
    set width $x

    # one D for every slice
    set rail [expr {$rail_width / 2.0}]
    rect metal2 [expr {[lindex $d_pins 0] - $rail}] 0 [expr {[lindex $d_pins end] + $rail}] 0.6

    flatten -nolabels $name
    load $name
    pin D metal2 [expr {[lindex $d_pins 0] - $rail}] 0 [expr {[lindex $d_pins 0] + $rail}] 0.6 input signal
    set first [expr {[lindex $d_pins 0] - $d_x}]
    frame_pins $tracks $width {PADP inout PADN inout} \
        [list [expr {$first + 0.3}] [expr {$first + $slice_width - 0.3}]]
    set term_x [expr {$width - $term_width}]
    pin CT metal5 [expr {$term_x + 0.5}] 0 [expr {$term_x + 1.3}] 1.2 inout signal
    return [list $width [dict get $tracks height]]
}
