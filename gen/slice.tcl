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

    # ports
    set spot [expr {$width / 2.0}]
    pin D metal2 [expr {$d_x - $rail}] 0 [expr {$d_x + $rail}] 0.6 input signal
    pin VBIAS metal4 0 [expr {$axis - $rail}] $width [expr {$axis + $rail}] input signal
    foreach {net key use} {IOVDD iovdd_top power IOVSS iovss ground} {
        lassign [dict get $half $key] y0 y1
        set lower [list [expr {$height - $y1}] [expr {$height - $y0}]]
        set upper [list [expr {$top - $height + $y0}] [expr {$top - $height + $y1}]]
        foreach rows [list $lower $upper] {
            lassign $rows r0 r1
            pin $net metal6 0 $r0 $width $r1 inout $use [list $spot [expr {($r0 + $r1) / 2.0}]]
        }
    }
    foreach {net key use} {VDD vdd power VSS vss ground} {
        lassign [dict get $band $key] y0 y1
        pin $net metal2 0 [expr {$axis + $y0}] $width [expr {$axis + $y1}] inout $use
        lassign [dict get $band ${key}_top] y0 y1
        pin $net metal6 0 [expr {$axis + $y0}] $width [expr {$axis + $y1}] inout $use \
            [list $spot [expr {$axis + ($y0 < 0 ? $y0 + 0.1 : $y1 - 0.2)}]]
    }

    # Pad straps: the metal5 port first, then the TopMetal1 port from a
    # spot where TopMetal1 rises beyond the metal5 strap
    lassign [dict get $half pad_lower] m0 m1
    lassign [dict get $half pad_top] t0 t1
    set inset 0.3
    pin PADP metal5 $inset [expr {$top - $height + $m0}] [expr {$width - $inset}] [expr {$top - $height + $m1}] output signal
    pin PADP metal6 0 [expr {$top - $height + $t0}] $width [expr {$top - $height + $t1}] output signal \
        [list $spot [expr {$top - $height + $t1 - 0.2}]]
    pin PADN metal5 $inset [expr {$height - $m1}] [expr {$width - $inset}] [expr {$height - $m0}] output signal
    pin PADN metal6 0 [expr {$height - $t1}] $width [expr {$height - $t0}] output signal \
        [list $spot [expr {$height - $t1 + 0.1}]]
    return [list $width $top]
}
