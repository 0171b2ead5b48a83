# ======================================================================
# slice.tcl              Slice assembly: two halves about the band
# ======================================================================

# Draws the slice of the given parameters into cell `name`, flattened,
# with its ports. The lower left corner is at the origin.
proc bdrv::draw_slice {name params} {
    variable rail_width
    variable d_x
    variable core_left
    variable input_offset

    random seed 1
    set width [pitch $params]
    set input_x [expr {$core_left + $input_offset}]

    # half and band as cells of their own, then flipped and stacked
    cellname create ${name}_half
    load ${name}_half
    set half [draw_half $params $width]
    set height [dict get $half height]

    cellname create ${name}_band
    load ${name}_band
    set band [draw_levelup $width [dict get $half spine_left] [dict get $half spine_right] \
        $input_x $d_x [dict get $half vbias]]

    cellname create ${name}_stack
    load ${name}_stack
    set hb [band_half]
    box values 0 0 0 0
    getcell ${name}_half v
    box values 0 $height 0 $height
    getcell ${name}_band
    box values 0 [expr {$height + 2 * $hb}] 0 [expr {$height + 2 * $hb}]
    getcell ${name}_half
    set axis [expr {$height + $hb}]
    set top [expr {2 * ($height + $hb)}]

    # VBIAS rail on the axis, and the VBIAS stubs through the band
    set rail [expr {$rail_width / 2.0}]
    rect metal4 0 [expr {$axis - $rail}] $width [expr {$axis + $rail}]
    lassign [dict get $half vbias] vx0 vx1
    rect metal4 $vx0 $height $vx1 [expr {$height + 2 * $hb}]

    # D: pin on the bottom edge, metal4 up to the band
    rect metal4 [expr {$d_x - $rail}] 0 [expr {$d_x + $rail}] $height
    stack 2 4 [expr {$d_x - $rail}] 0 [expr {$d_x + $rail}] 0.6

    flatten -nolabels $name
    load $name

    set tracks [slice_tracks $half $band $height $hb $width]
    pin D metal2 [expr {$d_x - $rail}] 0 [expr {$d_x + $rail}] 0.6 input signal
    frame_pins $tracks $width {VBIAS input PADP output PADN output}
    axis_pins $half $axis
    return [list $width $top $tracks]
}

# IOVDD and IOVSS ports on the spines where they cross the axis. The RC
# extraction gives a net one port node, at the last port made, and a
# node on one half's strap left the other half to reach it through the
# spine, 8.6 ohm more up and 6.6 ohm more down (a 105 mV common-mode
# step at tt). From the axis both halves see the same path. In a block
# each half is fed at its own strap.
proc bdrv::axis_pins {half axis} {
    foreach {net use side} {IOVSS ground spine_left IOVDD power spine_right} {
        lassign [dict get $half $side] x0 x1
        pin $net metal3 $x0 [expr {$axis - 0.5}] $x1 [expr {$axis + 0.5}] inout $use
    }
}
