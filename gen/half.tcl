# ======================================================================
# half.tcl               One output half: pre-driver and output stage
# ======================================================================

namespace eval bdrv {
    # pre-driver inverters, left to right: name, P width, N width, fingers
    variable predriver {
        A1 2.5  3.0  1
        A2 18   8    5
        B1 4    1.5  2
        B2 7.95 12   3
    }
    variable predriver_l 0.45

    # half floorplan, um
    variable spine_width   2.0
    variable spine_inset   0.3
    variable core_left     2.8
    variable input_offset  1.4
    variable d_x           1.1
    variable track_width   0.3
    variable gap           3.0
    variable rail_width    1.0

    # TopMetal1 row straps: height, spacing, inset of their lower straps
    # from the cell edges and the outer margin, um
    variable row_strap     3.0
    variable top_space     2.0
    variable lower_inset   0.3
    variable edge_margin   1.0
    variable trunk_width   3.0
    variable stack_width   1.5
    variable stack_pitch   3.0

    # P+ island diode of type B (dpantenna), width and length, um
    variable diode {8 0.78}

    # VBIAS decoupling under the IOVSS strap: finger width, longest
    # gate, left diffusion edge and diffusion bottom, um
    variable decap_width  10.0
    variable decap_length 5.0
    variable decap_left   1.0
    variable decap_bottom 0.8
}

# ----------------------------------------------------------------------
# Tile pitch
# ----------------------------------------------------------------------

# The pitch covers the widest of three rows: the stacked output row with
# the VBIAS stub beyond it, the PMOS row beside the pre-driver, and the
# level-up band. The output row is taken at its ballasted width in every
# style, so that all four styles of the same sizes share one pitch and
# are interchangeable in a row. It is rounded up to the Metal2 track
# grid of 0.48 um.
proc bdrv::pitch {params} {
    variable spine_width
    variable spine_inset
    set rows [pitch_rows $params]
    set width [expr {[tcl::mathfunc::max {*}[dict values $rows]] + $spine_width + $spine_inset}]
    return [format %.2f [expr {ceil($width / 0.48 - 1e-9) * 0.48}]]
}

# Right end of each row, up to the clearance before the right spine
proc bdrv::pitch_rows {params} {
    set l [dict get $params l_drawn]
    set nf_n [dict get $params nf_n]
    set stacked [stacked_width island $l [dict get $params s] [expr {$nf_n + $nf_n % 2}]]
    return [dict create \
        output [expr {[output_left] + $stacked + 2.3}] \
        pmos   [expr {[predriver_end] + 0.2 + [row_width $l [dict get $params nf_p]] + 0.6}] \
        band   [expr {[band_right] + 0.3}]]
}

# First diffusion edge of the output row, clear of the metal4 input rail
proc bdrv::output_left {} {
    variable core_left
    variable input_offset
    variable rail_width
    return [expr {$core_left + $input_offset + $rail_width / 2.0 + 1.0}]
}

# The type A and type B styles strap MP's drain to the MNC drain
# diffusion, so MP's current passes the NMOS ballast
proc bdrv::mp_to_drain {style} {
    return [expr {$style in {typea typeb}}]
}

# Width of a plain multi-finger device from its first diffusion edge to
# its last
proc bdrv::row_width {l nf} {
    return [expr {$nf * ($l + 0.38) + 0.30}]
}

# Right end of the pre-driver, as draw_half places it
proc bdrv::predriver_end {} {
    variable predriver
    variable predriver_l
    variable core_left
    set x $core_left
    foreach {name wp wn nf} $predriver {
        set x [expr {$x + 1.15 + $nf * ($predriver_l + 0.38) + 0.75}]
    }
    return $x
}

# ----------------------------------------------------------------------
# Half
# ----------------------------------------------------------------------

# Draws the PADP half with its inner edge at y = 0, growing upwards, in
# the current cell. From the inner edge: the IOVSS strap, the stacked
# output row (MNS and MNC), the pre-driver NMOS, the wiring gap, the
# pre-driver PMOS beside MP, and the edge band with the pad strap and
# the IOVDD strap. Returns the half height, the VBIAS stub, the spines
# and the rows of every strap that becomes a pin.
proc bdrv::draw_half {params width} {
    variable spine_width
    variable spine_inset
    variable core_left
    variable input_offset

    set frame [dict create width $width \
        spine_left [list $spine_inset [expr {$spine_inset + $spine_width}]] \
        spine_right [list [expr {$width - $spine_inset - $spine_width}] [expr {$width - $spine_inset}]] \
        input_x [expr {$core_left + $input_offset}]]

    set output [draw_output_row $params $frame]
    set nmos [draw_predriver_nmos [dict get $output top] $frame]
    draw_side_decap $params $output $nmos
    set pmos [draw_pmos_row $params $frame $nmos]
    set edge [draw_edge_band $frame $pmos]
    draw_iovss_strap $frame $output
    draw_pad_trunk $output $edge
    if {[mp_to_drain [dict get $params style]]} { draw_drain_trunk $output $pmos }
    draw_spines $frame $nmos $edge
    draw_predriver_wiring $frame $nmos $pmos $output $edge

    return [dict create height [dict get $edge height] vbias [dict get $output vbias] \
        iovss [dict get $output iovss] iovdd [dict get $edge iovdd] iovdd_top [dict get $edge iovdd_top] \
        pad_top [dict get $edge pad_top] pad_lower [dict get $edge pad_lower] \
        spine_left [dict get $frame spine_left] spine_right [dict get $frame spine_right]]
}

# ----------------------------------------------------------------------
# Output row
# ----------------------------------------------------------------------

# Stacked MNS and MNC with their bands. IOVSS takes the metal4 plate,
# which reaches down to the inner IOVSS strap, and the pad takes the
# islands, metal5 over the row and a TopMetal1 plate that the pad trunk
# leaves from. MNC gates meet VBIAS at the bottom end and MNS gates the
# pre-driver at the top end.
proc bdrv::draw_output_row {params frame} {
    variable row_strap
    variable top_space
    set style [dict get $params style]
    set l [dict get $params l_drawn]
    set width [dict get $frame width]

    # decoupling row, inner strap over its upper end, tie row and row
    # origin
    set decap [decap_plan $params]
    set decap_top [expr {[dict get $decap bottom] + [dict get $decap w] + 0.1}]
    set iovss [list [expr {$decap_top - $row_strap}] $decap_top]
    set tie [list [expr {[lindex $iovss 1] + 0.4}] [expr {[lindex $iovss 1] + 0.88}]]
    set bottom [expr {[lindex $tie 1] + 1.0}]
    set row [draw_stacked $style [dict get $params wf] $l [dict get $params s] \
        [dict get $params nf_n] [output_left] [expr {$bottom - 0.37}]]
    set bottom [dict get $row bottom]
    set top [dict get $row top]
    lassign [dict get $row span] x0 x1

    # bands: IOVSS plate, pad islands, MID joined. In typea and typeb the
    # MNC drain diffusions take bands of their own, lifted to a metal5
    # plate that MP's drain current comes down on.
    set columns [dict get $row columns]
    set widths [column_widths [expr {$l + 0.38}] 1]
    set mid [dict get $columns MID]
    if {$style eq "plain"} {
        set nets [list plate [dict get $columns S] pad [dict get $columns D]]
    } else {
        set nets [list plate [dict get $columns S] pad [dict get $columns ISLAND]]
    }
    set metal5 ""
    if {[mp_to_drain $style]} {
        lappend nets drain [dict get $columns DRAIN]
        set metal5 drain
    }
    set bands [draw_bands $nets $mid $bottom $top $x0 $x1 bottom $widths $metal5]
    lassign [dict get $bands plate] left plate_bottom right plate_top

    # Tie row under the row, joined to the left spine. It runs on over
    # the whole decoupling row, because a short output row would leave
    # the far end of that row more than 20 um from a tie (LU.b).
    set decap_right [expr {[dict get $decap left] + [row_width [dict get $decap l] [dict get $decap nf]]}]
    ptap_row [expr {[output_left] - 0.2}] [expr {max($right + 0.2, $decap_right)}] {*}$tie
    tie_to_spine $frame $tie [expr {[output_left] - 0.2}]

    # gate bars; MNS leaves to the right, clear of the pre-driver NMOS
    set drive_x [expr {max([predriver_end] + 0.6, $x1 - 1.0)}]
    set mns_bar [gate_bar [dict get $row gates MNS] [dict get $row gate_top] top \
        [expr {$x0 - 0.15}] [expr {max($x1, $drive_x + 0.3)}]]
    set vbias_x [expr {$right + 1.2}]
    set mnc_bar [gate_bar [dict get $row gates MNC] [dict get $row gate_bottom] bottom \
        [expr {$x0 - 0.15}] [expr {$vbias_x + 0.5}]]

    # VBIAS: stack from the MNC bar, stub on metal4 down to the axis
    stack 2 4 [expr {$vbias_x - 0.5}] [lindex $mnc_bar 0] [expr {$vbias_x + 0.5}] [lindex $mnc_bar 1]
    rect metal4 [expr {$vbias_x - 0.5}] 0 [expr {$vbias_x + 0.5}] [lindex $mnc_bar 1]

    # pad: TopMetal1 over the row, on a metal5 plate or on the pad's own
    # metal5 islands where the drain plate takes metal5
    set pad_plate [list $left [expr {$bottom + 0.08}] $right [expr {$top - 0.08}]]
    if {$metal5 eq ""} {
        rect metal5 {*}$pad_plate
        lassign $pad_plate p0 p1 p2 p3
        rect via5 [expr {$p0 + 0.32}] [expr {$p1 + 0.32}] [expr {$p2 - 0.32}] [expr {$p3 - 0.32}]
    } else {
        foreach box [dict get $bands islands pad] {
            rect via5 {*}$box
        }
    }

    # IOVSS plate down over the tie row to the inner strap
    rect metal4 $left [lindex $iovss 0] $right $plate_bottom

    draw_decap $decap $frame $iovss $tie $vbias_x

    return [dict create bottom $bottom top $top span [list $x0 $x1] plate [list $left $right] \
        drain_plate $pad_plate \
        iovss $iovss pad_plate $pad_plate mns_bar $mns_bar mnc_bar $mnc_bar drive_x $drive_x \
        vbias [list [expr {$vbias_x - 0.5}] [expr {$vbias_x + 0.5}]] \
        islands [concat {*}[dict values [dict get $bands islands]]]]
}

# ----------------------------------------------------------------------
# VBIAS decoupling
# ----------------------------------------------------------------------

# Thick-oxide NMOS from VBIAS to IOVSS across the pitch, from decap_left
# to short of the right spine, in as few fingers as keep the gate within
# decap_length. The generator puts metal2 on every source and drain
# column, so the last one keeps 0.3 um from the spine, which is IOVDD.
# Returns the finger count, finger width, gate length, left edge and
# diffusion bottom.
proc bdrv::decap_plan {params} {
    variable decap_width
    variable decap_length
    variable decap_left
    variable decap_bottom
    variable spine_width
    variable spine_inset
    set right [expr {[pitch $params] - $spine_inset - $spine_width - 0.35}]
    set room [expr {$right - $decap_left - 0.30}]
    set nf [expr {int(ceil($room / ($decap_length + 0.38)))}]
    set l [expr {floor(($room / $nf - 0.38) * 100 + 1e-6) / 100.0}]
    return [dict create nf $nf w $decap_width l $l left $decap_left bottom $decap_bottom]
}

# Gates contacted at the bottom end, where a stack joins their metal1
# bar to the VBIAS stub. The stack sits 0.1 um below the bar, so its
# metal2 keeps clear of the column metal2 above. Sources and drains rise
# into a metal1 bar along the tie row and stack up to the IOVSS strap's
# metal3 over them. The diffusion ends 0.1 um under the strap, so the
# gates keep 0.4 um from the tie row's pSD (pSD.j1).
proc bdrv::draw_decap {decap frame iovss tie vbias_x} {
    variable lower_inset
    variable spine_width
    set device [device sg13_hv_nmos [dict get $decap w] [dict get $decap l] [dict get $decap nf] \
        [dict get $decap left] [expr {[dict get $decap bottom] - 0.37}] 0 1]
    set columns [dict get $device columns]
    set first [lindex $columns 0]
    set last [lindex $columns end]

    # gates to VBIAS
    lassign [dict get $device gate_bottom] g0 g1
    rect metal1 [expr {min($first, $vbias_x)}] $g0 [expr {max($last, $vbias_x)}] $g1
    stack 1 4 [expr {$vbias_x - 0.5}] [expr {$g1 - 0.6}] [expr {$vbias_x + 0.5}] [expr {$g1 - 0.1}]

    # sources and drains to IOVSS
    rect metal1 [expr {$first - 0.2}] [expr {[dict get $device top] - 0.3}] [expr {$last + 0.2}] [lindex $tie 1]
    set bottom [dict get $device bottom]
    foreach x $columns {
        stack 1 3 [expr {$x - 0.2}] [expr {$bottom + 0.1}] [expr {$x + 0.2}] [lindex $iovss 1]
    }

    # The IOVSS strap's metal3 widened down over the whole row and joined
    # to the band's IOVSS spine at the inner edge. The two halves' IOVSS
    # meet only through that spine, and the decoupling follows its own
    # half's IOVSS, so every ohm between the halves shows on VBIAS.
    set width [dict get $frame width]
    rect metal3 $lower_inset [expr {$g1 + 0.2}] [expr {$width - $lower_inset}] [lindex $iovss 1]
    rect metal3 $lower_inset 0 [expr {$lower_inset + $spine_width}] [lindex $iovss 1]
}

# Second decoupling device beside the pre-driver NMOS, with their tie
# row below it and 1.1 um of the wiring gap above it. It takes the
# wider of two spans: from 0.2 um past the pre-driver to 0.5 um short of
# the MNS drive column, or from past the drive column and the VBIAS
# stub to short of the right spine, which a short output row leaves
# free. The kit's generator puts metal2 on every column, so the device
# keeps clear of the drive column, the stub's stack and the spine.
# Returns a finger count of 0 where neither span holds a gate of 1 um.
proc bdrv::side_decap_plan {params} {
    variable predriver
    variable decap_length
    variable spine_width
    variable spine_inset
    set l [dict get $params l_drawn]
    set last [expr {[output_left] + [stacked_width [dict get $params style] $l \
        [dict get $params s] [dict get $params nf_n]] - 0.15}]
    set drive_x [expr {max([predriver_end] + 0.6, $last - 1.0)}]
    set vbias_x [expr {$last + [lindex [column_widths [expr {$l + 0.38}] 1] 1] / 2.0 + 1.2}]
    set spans [list \
        inner [list [expr {[predriver_end] + 0.2}] [expr {$drive_x - 0.5}]] \
        outer [list [expr {max($drive_x + 0.5, $vbias_x + 1.3)}] \
            [expr {[pitch $params] - $spine_inset - $spine_width - 0.35}]]]
    # The riser of the outer span must pass right of the pre-driver
    if {$vbias_x + 0.5 < [predriver_end] - 0.2} { dict set spans outer {0 0} }
    set side inner
    dict for {name span} $spans {
        lassign $span x0 x1
        lassign [dict get $spans $side] b0 b1
        if {$x1 - $x0 > $b1 - $b0} { set side $name }
    }
    lassign [dict get $spans $side] left right
    set room [expr {$right - $left - 0.30}]

    set finger 0
    foreach {name wp wn nf} $predriver {
        set finger [expr {max($finger, double($wn) / $nf)}]
    }
    set w [format %.2f [expr {0.67 + $finger + 0.37 + 1.1 - 0.5}]]

    set nf [expr {int(ceil($room / ($decap_length + 0.38)))}]
    set length 0.0
    if {$nf > 0} {
        set length [expr {floor(($room / $nf - 0.38) * 100 + 1e-6) / 100.0}]
    }
    if {$length < 1.0} {
        return [dict create nf 0 w $w l 0 left $left side $side]
    }
    return [dict create nf $nf w $w l $length left $left side $side]
}

# Gates contacted at the top end. Over the inner span their metal1 bar
# runs to a stack on the VBIAS stub, which rises beside the output row,
# and the stack ends with the bar, 0.25 um under the MP gate drops that
# may pass over the stub. Over the outer span the stub passes between
# the pre-driver and the MNS drive column, where a stack finds no room,
# so the stack sits beside the output row and a metal1 riser climbs to
# the bar just right of the stub. Sources and drains drop into a tie row
# under the device, which stacks onto a metal4 tongue of the output
# row's IOVSS plate over the inner span, and onto metal3 that reaches
# down to the inner IOVSS strap over the outer span.
proc bdrv::draw_side_decap {params output nmos} {
    set decap [side_decap_plan $params]
    set nf [dict get $decap nf]
    if {$nf == 0} return
    lassign [dict get $nmos tie] t0 t1
    set bottom [expr {$t1 + 0.5}]
    set device [device sg13_hv_nmos [dict get $decap w] [dict get $decap l] $nf \
        [dict get $decap left] [expr {$bottom - 0.37}] 1 0]
    set columns [dict get $device columns]
    set first [lindex $columns 0]
    set last [lindex $columns end]
    lassign [dict get $output vbias] v0 v1

    # gates to VBIAS
    lassign [dict get $device gate_top] g0 g1
    set mnc_bar [lindex [dict get $output mnc_bar] 0]
    if {[dict get $decap side] eq "inner"} {
        rect metal1 $first $g0 $v1 $g1
        stack 1 4 $v0 [expr {$g1 - 0.5}] $v1 $g1
        rect metal4 $v0 $mnc_bar $v1 $g1
        ptap_row [expr {[dict get $nmos end] - 0.5}] [expr {$last + 0.35}] $t0 $t1
    } else {
        set middle [expr {([dict get $output bottom] + [dict get $output top]) / 2.0}]
        set riser [expr {$v1 + 0.3}]
        stack 1 4 $v0 [expr {$middle - 0.25}] $v1 [expr {$middle + 0.25}]
        rect metal4 $v0 $mnc_bar $v1 [expr {$middle + 0.25}]
        rect metal1 $v1 [expr {$middle - 0.25}] [expr {$riser + 0.15}] [expr {$middle + 0.25}]
        rect metal1 [expr {$riser - 0.15}] $middle [expr {$riser + 0.15}] $g1
        rect metal1 [expr {$riser - 0.15}] $g0 $last $g1
        ptap_row [expr {$first - 0.2}] [expr {$last + 0.35}] $t0 $t1
    }

    # sources and drains to IOVSS
    rect metal1 [expr {$first - 0.2}] $t0 [expr {$last + 0.2}] [expr {[dict get $device bottom] + 0.3}]
    set span [list [expr {$first - 0.2}] [expr {$last + 0.2}]]
    if {[dict get $decap side] eq "inner"} {
        lset span 1 [expr {min($last + 0.2, [lindex [dict get $output plate] 1])}]
        draw_tongue $output $span $t1
        set top 4
    } else {
        rect metal3 {*}[lindex $span 0] [lindex [dict get $output iovss] 1] [lindex $span 1] $t1
        set top 3
    }
    set drive_x [dict get $output drive_x]
    foreach x [stack_positions {*}$span [list [list [expr {$drive_x - 0.2}] [expr {$drive_x + 0.2}]]]] {
        stack 1 $top $x $t0 [expr {$x + 1.5}] $t1
    }
}

# Metal4 from the top of the output row's IOVSS plate up to y over the
# span, in necks between the pad islands of the plate's top band and in
# a bar that keeps 0.25 um above them (M4.b)
proc bdrv::draw_tongue {output span y} {
    variable island_gap
    lassign $span x0 x1
    set plate_top [expr {[dict get $output top] + 0.1}]
    set bar $plate_top
    set blocked {}
    foreach box [dict get $output islands] {
        lassign $box bx0 by0 bx1 by1
        if {$by1 < $plate_top - 0.5 || $bx1 + $island_gap < $x0 || $bx0 - $island_gap > $x1} continue
        lappend blocked [list [expr {$bx0 - $island_gap}] [expr {$bx1 + $island_gap}]]
        set bar [expr {max($bar, $by1 + 0.25)}]
    }
    rect metal4 $x0 $bar $x1 $y
    set x $x0
    foreach gap [lsort -real -index 0 $blocked] {
        lassign $gap g0 g1
        if {$g0 - $x >= 0.5} { rect metal4 $x $plate_top $g0 $bar }
        set x [expr {max($x, $g1)}]
    }
    if {$x1 - $x >= 0.5} { rect metal4 $x $plate_top $x1 $bar }
}

# Inner IOVSS strap: metal3 short of the cell edges under a TopMetal1
# strap of the full width, joined by stacks along the strap. The stacks
# keep clear of the metal4 rails, and those under the output row's plate
# reach it directly.
proc bdrv::draw_iovss_strap {frame output} {
    variable lower_inset
    set width [dict get $frame width]
    lassign [dict get $output iovss] y0 y1
    rect metal3 $lower_inset $y0 [expr {$width - $lower_inset}] $y1
    rect metal6 0 $y0 $width $y1
    lassign [dict get $frame spine_left] s0 s1
    stack 2 3 $s0 $y0 $s1 $y1

    set plate [dict get $output plate]
    lassign $plate p0 p1
    cut_area via3 $p0 $y0 $p1 $y1
    foreach x [strap_positions $width $plate [list [rail_span $frame] [dict get $output vbias]]] {
        strap_stack 3 $x $y0 $y1
    }
}

# Stack positions along a strap of the full width: on a metal4 plate of
# the strap's own net, spread evenly from end to end of it, or clear of
# it and of the metal4 rails
proc bdrv::strap_positions {width plate rails} {
    variable stack_width
    variable stack_pitch
    lassign $plate p0 p1
    set outside [stack_positions 2.6 [expr {$width - 2.6}] [concat [list $plate] $rails]]
    set room [expr {$p1 - $p0 - $stack_width}]
    set count [expr {int(ceil($room / $stack_pitch))}]
    while {$count > 0 && $room / $count < $stack_width + 0.6} { incr count -1 }
    if {$count == 0} {
        return [concat $outside [list [list $p0 [expr {$p1 - $p0}]]]]
    }
    set inside {}
    for {set i 0} {$i <= $count} {incr i} {
        lappend inside [expr {$p0 + $i * $room / $count}]
    }
    return [concat $outside $inside]
}

# Metal4 input rail of the pre-driver, as an x span
proc bdrv::rail_span {frame} {
    variable rail_width
    set x [dict get $frame input_x]
    return [list [expr {$x - $rail_width / 2.0}] [expr {$x + $rail_width / 2.0}]]
}

# Stack positions on a strap from x0 to x1, every stack_pitch, keeping
# 0.3 um from each span of keep_out
proc bdrv::stack_positions {x0 x1 keep_out} {
    variable stack_width
    variable stack_pitch
    set result {}
    for {set x $x0} {$x + $stack_width <= $x1} {set x [expr {$x + $stack_pitch}]} {
        set clear 1
        foreach span $keep_out {
            lassign $span a b
            if {$x < $b + 0.3 && $x + $stack_width > $a - 0.3} { set clear 0 }
        }
        if {$clear} { lappend result $x }
    }
    return $result
}

# Via stack from a lower strap on metal `from` to TopMetal1 at x, or at
# a pair {x width}. The TopVia1 stays 0.42 um inside the TopMetal1 strap
# (TV1.d).
proc bdrv::strap_stack {from x y0 y1} {
    variable stack_width
    lassign $x x width
    if {$width eq ""} { set width $stack_width }
    set x1 [expr {$x + $width}]
    for {set level $from} {$level < 5} {incr level} {
        rect metal[expr {$level + 1}] $x $y0 $x1 $y1
        cut_area via$level $x $y0 $x1 $y1
    }
    rect via5 $x [expr {$y0 + 0.32}] $x1 [expr {$y1 - 0.32}]
}

# Ties of a row joined to the left spine on metal1
proc bdrv::tie_to_spine {frame tie x} {
    lassign [dict get $frame spine_left] s0 s1
    rect metal1 $s0 {*}[lindex $tie 0] $x [lindex $tie 1]
    stack 1 2 $s0 [lindex $tie 0] $s1 [lindex $tie 1]
}

# ----------------------------------------------------------------------
# Pre-driver NMOS
# ----------------------------------------------------------------------

# Pre-driver NMOS above the output row, tops aligned at the wiring gap,
# with their tie row below them. Returns the devices and rows.
proc bdrv::draw_predriver_nmos {output_top frame} {
    variable predriver
    variable predriver_l
    variable core_left

    set finger 0
    foreach {name wp wn nf} $predriver {
        set finger [expr {max($finger, double($wn) / $nf)}]
    }
    set tie [list [expr {$output_top + 1.0}] [expr {$output_top + 1.48}]]
    set row_top [expr {[lindex $tie 1] + 0.67 + $finger + 0.37}]

    set x $core_left
    set inverters {}
    foreach {name wp wn nf} $predriver {
        set width [expr {double($wn) / $nf}]
        set n [device sg13_hv_nmos $width $predriver_l $nf [expr {$x + 1.0}] [expr {$row_top - $width - 0.74}]]
        dict set inverters $name [dict create n $n x_in $x]
        set x [expr {[lindex [dict get $n columns] end] + 0.15 + 0.6}]
    }
    ptap_row $core_left [expr {$x - 0.3}] {*}$tie
    tie_to_spine $frame $tie $core_left
    return [dict create inverters $inverters tie $tie row_top $row_top end $x]
}

# ----------------------------------------------------------------------
# PMOS row
# ----------------------------------------------------------------------

# Pre-driver PMOS over their NMOS and MP at the right end, in one IOVDD
# well with its tie row above. MP's bands give IOVDD the metal4 plate
# and the pad the islands and metal5.
proc bdrv::draw_pmos_row {params frame nmos} {
    variable predriver
    variable predriver_l
    variable gap
    variable core_left

    set row [expr {[dict get $nmos row_top] + $gap}]
    set inverters [dict get $nmos inverters]
    foreach {name wp wn nf} $predriver {
        set n [dict get $inverters $name n]
        set x [expr {[lindex [dict get $n columns] 0] - 0.77}]
        dict set inverters $name p [device sg13_hv_pmos [expr {double($wp) / $nf}] $predriver_l $nf $x $row]
    }

    set l [dict get $params l_drawn]
    set nf [dict get $params nf_p]
    set mp_x [expr {[lindex [dict get $frame spine_right] 0] - 0.6 - [row_width $l $nf] - 0.62}]
    set mp_x [expr {max($mp_x, [dict get $nmos end] + 0.2 - 0.62)}]
    set mp [fingers_plain sg13_hv_pmos [dict get $params wf] $l $nf $mp_x $row]
    lassign [dict get $mp span] x0 x1
    set drain_net [expr {[mp_to_drain [dict get $params style]] ? "drain" : "pad"}]
    set bands [draw_bands [list plate [dict get $mp sources] $drain_net [dict get $mp drains]] {} \
        [dict get $mp bottom] [dict get $mp top] $x0 $x1 top [column_widths [expr {$l + 0.38}] 0] $drain_net]

    set tie_y0 [expr {[dict get $mp top] + 0.72}]
    set tie [list $tie_y0 [expr {$tie_y0 + 0.48}]]
    set width [dict get $frame width]
    lassign [dict get $frame spine_right] s0 s1
    ntap_row [expr {$core_left - 0.2}] [expr {$s0 - 0.5}] {*}$tie
    rect nwell 0 $row $width [expr {[lindex $tie 1] + 0.62}]
    return [dict create row $row inverters $inverters mp $mp bands $bands tie $tie \
        drain_net $drain_net style [dict get $params style]]
}

# ----------------------------------------------------------------------
# Edge band
# ----------------------------------------------------------------------

# From the well tie row outwards: the pad strap (metal5 under
# TopMetal1) and the IOVDD strap (metal3 under TopMetal1) at the edge.
# MP's metal5 rises into the pad strap, and its IOVDD plate passes
# under the pad strap into the IOVDD strap. The lower straps stop short
# of the cell edges, so along a row TopMetal1 alone carries the row
# current between cells.
proc bdrv::draw_edge_band {frame pmos} {
    variable row_strap
    variable top_space
    variable lower_inset
    variable edge_margin
    set width [dict get $frame width]
    set inner [expr {$width - $lower_inset}]
    set tie [dict get $pmos tie]
    set mp [dict get $pmos mp]

    # diode row above the well ties, drawn in type B only but kept in
    # every style, so that all four share one height
    set diode_row [list [expr {[lindex $tie 1] + 0.8}] [expr {[lindex $tie 1] + 2.6}]]
    set pad_y0 [expr {[lindex $diode_row 1] + 1.1}]

    # pad strap; metal5 reaches lower than TopMetal1, which rises higher,
    # so each layer keeps a spot of its own for its port
    set pad_top [list $pad_y0 [expr {$pad_y0 + $row_strap}]]
    set pad_lower [list [expr {[lindex $pad_top 0] - 0.8}] [expr {[lindex $pad_top 1] - 0.5}]]
    rect metal5 $lower_inset {*}[lindex $pad_lower 0] $inner [lindex $pad_lower 1]
    rect metal6 0 {*}[lindex $pad_top 0] $width [lindex $pad_top 1]
    if {[dict get $pmos drain_net] ne "pad"} {
        pad_spot $width [lindex $pad_top 0] [lindex $pad_lower 1]
    }

    # IOVDD strap
    set iovdd [list [expr {[lindex $pad_top 1] + $top_space}] [expr {[lindex $pad_top 1] + $top_space + $row_strap}]]
    rect metal3 $lower_inset {*}[lindex $iovdd 0] $inner [lindex $iovdd 1]
    set height [expr {[lindex $iovdd 1] + $edge_margin}]

    # TopMetal1 runs to the edge, which also sets the half's outline for
    # the flipped copy
    rect metal6 0 [lindex $iovdd 0] $width $height

    # MP: a pad drain goes up into the pad strap on metal5 and TopMetal1;
    # IOVDD plate up into its strap
    lassign [dict get $pmos bands plate] left plate_bottom right plate_top
    set mp_bottom [expr {[dict get $mp bottom] + 0.08}]
    if {[dict get $pmos drain_net] eq "pad"} {
        rect metal5 $left $mp_bottom $right [lindex $pad_lower 1]
        rect metal6 $left $mp_bottom $right [lindex $pad_top 1]
        rect via5 [expr {$left + 0.32}] [expr {$mp_bottom + 0.32}] [expr {$right - 0.32}] [lindex $pad_top 0]
    }
    rect metal4 $left $plate_top $right [lindex $iovdd 1]
    cut_area via3 $left {*}[lindex $iovdd 0] $right [lindex $iovdd 1]

    # Metal3 under the IOVDD plate between MP's top band and the strap,
    # joined to the plate along its length, so that the two layers share
    # the current under the pad strap. It keeps the 0.6 um space of a
    # wide line (M3.f) from the band and from the strap.
    set top_band [lindex [dict get $pmos bands rows] end]
    set y0 [expr {[lindex $top_band 2] + 0.6}]
    set y1 [expr {[lindex $iovdd 0] - 0.6}]
    rect metal3 $left $y0 $right $y1
    cut_area via3 $left $y0 $right $y1

    # n+ ties up into the IOVDD plate
    for {set x [expr {$left + 0.2}]} {$x + 0.6 < $right} {set x [expr {$x + 2.0}]} {
        stack 1 4 $x [lindex $tie 0] [expr {$x + 0.6}] [lindex $tie 1]
    }

    # IOVDD stacks to TopMetal1, clear of the D rail of the lower half
    foreach x [strap_positions $width [list $left $right] {}] {
        strap_stack 3 $x {*}[lindex $iovdd 0] [lindex $iovdd 1]
    }
    if {[dict get $pmos style] eq "typeb"} {
        draw_pad_diode $frame $tie $diode_row $pad_lower
    }
    return [dict create height $height pad_top $pad_top pad_lower $pad_lower iovdd $iovdd \
        iovdd_top [list [lindex $iovdd 0] $height]]
}

# P+ island of type B: the kit's dpantenna in MP's IOVDD well, over the
# pre-driver PMOS. Its cathode ring joins the well tie row below, and
# its anode rises on metal2 into the pad strap.
proc bdrv::draw_pad_diode {frame tie row pad_lower} {
    variable core_left
    variable diode
    lassign $diode w l
    set x [expr {$core_left + 0.6}]
    set y [expr {[lindex $row 0] + 0.15}]
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    magic::gencell sg13g2::dpantenna pad_diode w $w l $l
    rect nwell [expr {$x - 0.46}] [lindex $tie 0] [expr {$x + $w + 1.18}] [expr {$y + 1.5 + $l - 0.78 + 0.46}]
    rect metal1 [expr {$x - 0.08}] [lindex $tie 0] [expr {$x + $w + 0.8}] [expr {$y - 0.08}]

    # anode metal2 up into the pad strap
    set anode_x0 [expr {$x + 0.43}]
    set anode_x1 [expr {$x + $w + 0.29}]
    rect metal2 $anode_x0 [expr {$y + 0.385}] $anode_x1 [expr {[lindex $pad_lower 0] + 0.6}]
    stack 2 5 $anode_x0 [lindex $pad_lower 0] $anode_x1 [expr {[lindex $pad_lower 0] + 0.6}]
}

# Joins a pad strap's metal5 to its TopMetal1 over 2 um at the cell's
# centre, where MP's plates do not join them already. Metal5 joined to
# TopMetal1 at two places apart would share the current that runs along
# a row, over its own limit.
proc bdrv::pad_spot {width y0 y1} {
    set x [expr {$width / 2.0}]
    rect via5 [expr {$x - 1.0}] [expr {$y0 + 0.32}] [expr {$x + 1.0}] $y1
}

# TopMetal1 pad trunk from the output row's plate up to the pad strap,
# over the left end of the row and the pre-driver
proc bdrv::draw_pad_trunk {output edge} {
    variable trunk_width
    lassign [dict get $output pad_plate] x0 y0 x1 y1
    rect metal6 $x0 $y0 $x1 $y1
    rect metal6 $x0 $y0 [expr {$x0 + $trunk_width}] [lindex [dict get $edge pad_top] 1]
}

# Metal5 drain trunk from MP's metal5 plate down to the output row's. It
# spans the whole output row, so MP's current spreads along the row in
# solid metal5 before it enters the plate between the pad's islands.
# Where less than half of MP's plate lies over the row, which a short
# row of few fingers gives, the trunk is widened to cover MP's plate as
# well, so that MP's current comes down over its whole width.
proc bdrv::draw_drain_trunk {output pmos} {
    lassign [dict get $output drain_plate] r0 rb r1 rt
    lassign [dict get $pmos bands plate] m0 mb m1 mt
    set overlap [expr {min($r1, $m1) - max($r0, $m0)}]
    if {$overlap < ($m1 - $m0) / 2.0} {
        set r0 [expr {min($r0, $m0)}]
        set r1 [expr {max($r1, $m1)}]
    }
    rect metal5 $r0 [expr {$rt - 0.5}] $r1 [expr {[dict get $pmos mp bottom] + 0.5}]
}

# IOVSS spine from the inner edge to the pre-driver tie row, IOVDD spine
# from the inner edge to the IOVDD strap
proc bdrv::draw_spines {frame nmos edge} {
    lassign [dict get $frame spine_left] l0 l1
    lassign [dict get $frame spine_right] r0 r1
    lassign [dict get $edge iovdd] y0 y1
    rect metal2 $l0 0 $l1 [lindex [dict get $nmos tie] 1]
    rect metal2 $r0 0 $r1 $y1
    stack 2 3 $r0 $y0 $r1 $y1
}

# ----------------------------------------------------------------------
# Pre-driver wiring in the gap
# ----------------------------------------------------------------------

# Inverter gates and drains across the gap, sources to their tie rows,
# the input rail to both first stages, first to final stages on t1,
# chain B to the MNS bar on t2 and chain A to the MP gate on t3.
proc bdrv::draw_predriver_wiring {frame nmos pmos output edge} {
    variable predriver
    variable rail_width
    set row_top [dict get $nmos row_top]
    set t1 [expr {$row_top + 0.45}]
    set t2 [expr {$row_top + 1.15}]
    set t3 [expr {$row_top + 1.85}]
    set t4 [expr {$row_top + 2.55}]
    set ntie [dict get $nmos tie]
    set ptie [dict get $pmos tie]
    set inverters [dict get $pmos inverters]

    # inverters
    foreach {name wp wn nf} $predriver {
        set n [dict get $inverters $name n]
        set p [dict get $inverters $name p]
        set x_in [dict get $inverters $name x_in]
        rect metal1 [expr {$x_in + 0.15}] [lindex [dict get $n gate_top] 0] \
            [lindex [dict get $n columns] end] [lindex [dict get $p gate_bottom] 1]
        foreach xc [columns $n 1] {
            column_metal2 $xc [expr {[dict get $n top] - 0.03}] [expr {[dict get $p bottom] + 0.03}]
        }
        foreach xc [columns $n 0] {
            column_metal2 $xc [lindex $ntie 0] [expr {[dict get $n bottom] + 0.03}]
            stack 1 2 [expr {$xc - 0.2}] [lindex $ntie 0] [expr {$xc + 0.2}] [lindex $ntie 1]
        }
        foreach xc [columns $p 0] {
            column_metal2 $xc [expr {[dict get $p top] - 0.03}] [lindex $ptie 1]
            stack 1 2 [expr {$xc - 0.2}] [lindex $ptie 0] [expr {$xc + 0.2}] [lindex $ptie 1]
        }
        dict set inverters $name drains [columns $n 1]
    }

    # input on metal4 to both first stages
    foreach name {A1 B1} {
        set x_in [dict get $inverters $name x_in]
        stack 1 4 [expr {$x_in + 0.15}] [expr {$t4 - 0.2}] [expr {$x_in + 0.55}] [expr {$t4 + 0.2}]
    }
    set a1_in [dict get $inverters A1 x_in]
    set b1_in [dict get $inverters B1 x_in]
    rect metal4 [expr {$a1_in + 0.15}] [expr {$t4 - 0.2}] [expr {$b1_in + 0.55}] [expr {$t4 + 0.2}]
    lassign [rail_span $frame] r0 r1
    rect metal4 $r0 0 $r1 [expr {$t4 + 0.2}]

    # first stage to final stage
    foreach {from to} {A1 A2 B1 B2} {
        track $t1 [dict get $inverters $from drains] [expr {[dict get $inverters $to x_in] + 0.35}]
        set x_in [dict get $inverters $to x_in]
        stack 1 3 [expr {$x_in + 0.15}] [expr {$t1 - 0.2}] [expr {$x_in + 0.55}] [expr {$t1 + 0.2}]
    }

    # chain B down to the MNS bar, chain A up to the MP gate
    set drive_x [dict get $output drive_x]
    lassign [dict get $output mns_bar] bar0 bar1
    rect metal2 [expr {$drive_x - 0.2}] $bar0 [expr {$drive_x + 0.2}] [expr {$t2 + 0.2}]
    cstack 2 3 $drive_x $t2 0.4 0.4
    track $t2 [dict get $inverters B2 drains] $drive_x
    set mp [dict get $pmos mp]
    lassign [dict get $mp span] mp_x0 mp_x1
    gate_drive $mp_x0 $mp_x1 [lindex [dict get $mp gate_bottom] 1] $t3 [dict get $inverters A2 drains]
}

# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------

# Final pre-driver stage to an output gate bar: two metal1 drops from the
# bar at a quarter and three quarters of the span, and the track from the
# drains to the far drop
proc bdrv::gate_drive {x0 x1 gate_y track_y drains} {
    foreach fraction {0.25 0.75} {
        set xg [snap [expr {$x0 + $fraction * ($x1 - $x0)}]]
        rect metal1 [expr {$xg - 0.2}] $gate_y [expr {$xg + 0.2}] $track_y
        cstack 1 3 $xg $track_y 0.4 0.4
    }
    track $track_y $drains $xg
}

# Horizontal metal3 track from a set of drain columns to x_end
proc bdrv::track {y columns x_end} {
    variable track_width
    set x0 [expr {min([lindex $columns 0] - 0.15, $x_end)}]
    set x1 [expr {max([lindex $columns end] + 0.15, $x_end)}]
    rect metal3 $x0 [expr {$y - $track_width / 2.0}] $x1 [expr {$y + $track_width / 2.0}]
    foreach x $columns {
        column_via2 $x [expr {$y - $track_width / 2.0}] [expr {$y + $track_width / 2.0}]
    }
}
