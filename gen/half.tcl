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
    variable strap_height  3.0
    variable track_width   0.3
    variable gap           3.0
    variable pad_strap     4.0
    variable rail_width    1.0
}

# ----------------------------------------------------------------------
# Tile pitch
# ----------------------------------------------------------------------

# The pitch covers the widest of the four rows: the cascode row (always
# at the ballasted width, so every style of the same sizes shares it),
# the switch row and the PMOS row beside the pre-driver, and the
# level-up band. It is rounded up to the Metal2 track grid of 0.48 um.
proc bdrv::pitch {params} {
    variable core_left
    variable spine_width
    variable spine_inset
    set rows [pitch_rows $params]
    set width [expr {[tcl::mathfunc::max {*}[dict values $rows]] + $spine_width + $spine_inset}]
    return [format %.2f [expr {ceil($width / 0.48 - 1e-9) * 0.48}]]
}

# Right end of each row, up to the clearance before the right spine
proc bdrv::pitch_rows {params} {
    variable core_left
    set l [dict get $params l_drawn]
    set nf_n [dict get $params nf_n]
    set pairs_nf [expr {$nf_n + ($nf_n % 2)}]
    set predriver [expr {[predriver_end] + 0.2}]
    return [dict create \
        cascode [expr {$core_left + [ballasted_width $l [dict get $params s] $pairs_nf] + 1.5}] \
        switch  [expr {$predriver + [row_width $l $nf_n] + 0.6}] \
        pmos    [expr {$predriver + [row_width $l [dict get $params nf_p]] + 0.6}] \
        band    [expr {[band_right] + 0.3}]]
}

# Width of a plain multi-finger output device from its first diffusion
# edge to its last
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
# the current cell. Returns what the slice joins to: the half height,
# the VBIAS stub, the spines and the edge and pad straps, and the
# geometry of the three output devices.
proc bdrv::draw_half {params width} {
    variable predriver
    variable predriver_l
    variable spine_width
    variable spine_inset
    variable core_left
    variable strap_height
    variable gap
    variable pad_strap
    variable rail_width
    variable input_offset

    set wf [dict get $params wf]
    set l [dict get $params l_drawn]
    set nf_n [dict get $params nf_n]
    set nf_p [dict get $params nf_p]

    set spine_left [list $spine_inset [expr {$spine_inset + $spine_width}]]
    set spine_right [list [expr {$width - $spine_inset - $spine_width}] [expr {$width - $spine_inset}]]
    set input_x [expr {$core_left + $input_offset}]

    # ------------------------------------------------------------------
    # Cascode MNC
    # ------------------------------------------------------------------

    set mnc_y 0.9
    if {[dict get $params ballasted]} {
        set mnc [fingers_ballasted $wf $l $nf_n [dict get $params s] $core_left $mnc_y]
    } else {
        set mnc [fingers_plain sg13_hv_nmos $wf $l $nf_n $core_left $mnc_y]
    }
    set mnc_top_edge [expr {[dict get $mnc top] + 0.37}]
    lassign [dict get $mnc span] mnc_x0 mnc_x1

    set strap [expr {min($strap_height, ($wf - 2.0) / 2.0)}]
    lassign [device_straps $mnc $strap] pad_strap_mnc mid_strap_mnc

    # VBIAS pad right of the fingers, on the bottom gate bar
    lassign [dict get $mnc gate_bottom] gate_y0 gate_y1
    set vbias_x [expr {$mnc_x1 + 0.9}]
    rect metal1 $mnc_x1 $gate_y0 [expr {$vbias_x + 0.25}] $gate_y1
    stack 1 4 [expr {$vbias_x - 0.25}] [expr {$gate_y1 - 0.5}] [expr {$vbias_x + 0.25}] $gate_y1
    set vbias_stub [list [expr {$vbias_x - $rail_width / 2.0}] [expr {$vbias_x + $rail_width / 2.0}]]
    rect metal4 {*}[lindex $vbias_stub 0] 0 [lindex $vbias_stub 1] $gate_y1

    # ------------------------------------------------------------------
    # Tie row between the cascode and the switch
    # ------------------------------------------------------------------

    set tie1 [list [expr {$mnc_top_edge + 0.3}] [expr {$mnc_top_edge + 0.78}]]
    ptap_row [expr {$core_left - 0.2}] [expr {$width - $spine_width - $spine_inset - 0.5}] {*}$tie1
    rect metal1 [lindex $spine_left 0] {*}[lindex $tie1 0] [expr {$core_left - 0.2}] [lindex $tie1 1]
    stack 1 2 [lindex $spine_left 0] [lindex $tie1 0] [lindex $spine_left 1] [lindex $tie1 1]

    # ------------------------------------------------------------------
    # Switch MNS and pre-driver NMOS
    # ------------------------------------------------------------------

    set row2 [expr {[lindex $tie1 1] + 0.3}]
    set row2_top [expr {$row2 + $wf + 0.74}]
    set mns_width [row_width $l $nf_n]
    set mns_x [expr {[lindex $spine_right 0] - 0.6 - $mns_width}]
    set mns [fingers_plain sg13_hv_nmos $wf $l $nf_n $mns_x $row2]
    lassign [device_straps $mns $strap] mid_strap_mns vss_strap_mns

    # MID: the cascode source strap reaches over the switch span, then
    # joins the switch drain strap across the tie row
    lassign [dict get $mns span] mns_x0 mns_x1
    rect metal3 [expr {min($mnc_x0, $mns_x0) - 0.15}] [lindex $mid_strap_mnc 0] \
        [expr {max($mnc_x1, $mns_x1) + 0.15}] [lindex $mid_strap_mnc 1]
    rect metal3 [expr {$mns_x0 - 0.15}] [lindex $mid_strap_mnc 0] [expr {$mns_x1 + 0.15}] [lindex $mid_strap_mns 1]

    # switch sources to the IOVSS spine
    rect metal3 [lindex $spine_left 0] {*}[lindex $vss_strap_mns 0] [expr {$mns_x1 + 0.15}] [lindex $vss_strap_mns 1]
    stack 2 3 {*}[lindex $spine_left 0] [lindex $vss_strap_mns 0] [lindex $spine_left 1] [lindex $vss_strap_mns 1]

    # pre-driver NMOS, tops aligned with the switch
    set x $core_left
    set inverters {}
    foreach {name wp wn nf} $predriver {
        set x_in $x
        set x_device [expr {$x + 1.0}]
        set finger [expr {double($wn) / $nf}]
        set n [device sg13_hv_nmos $finger $predriver_l $nf $x_device [expr {$row2_top - $finger - 0.74}]]
        dict set inverters $name [dict create n $n x_in $x_in]
        set x [expr {[lindex [dict get $n columns] end] + 0.15 + 0.6}]
    }
    set predriver_x1 $x

    # pre-driver tie row below the NMOS, joined to the spine
    set n_bottom $row2_top
    foreach {name wp wn nf} $predriver {
        set n_bottom [expr {min($n_bottom, [dict get $inverters $name n bottom])}]
    }
    set tie2 [list [expr {$n_bottom - 0.37 - 0.3 - 0.48}] [expr {$n_bottom - 0.37 - 0.3}]]
    ptap_row $core_left [expr {$predriver_x1 - 0.3}] {*}$tie2
    rect metal1 [lindex $spine_left 0] {*}[lindex $tie2 0] $core_left [lindex $tie2 1]
    stack 1 2 [lindex $spine_left 0] [lindex $tie2 0] [lindex $spine_left 1] [lindex $tie2 1]

    # ------------------------------------------------------------------
    # PMOS row: pre-driver PMOS and MP in one IOVDD well
    # ------------------------------------------------------------------

    set row3 [expr {$row2_top + $gap}]
    foreach {name wp wn nf} $predriver {
        set n [dict get $inverters $name n]
        set x_p [expr {[lindex [dict get $n columns] 0] - 0.77}]
        set p [device sg13_hv_pmos [expr {double($wp) / $nf}] $predriver_l $nf $x_p $row3]
        dict set inverters $name p $p
    }
    set mp_width [row_width $l $nf_p]
    set mp_x [expr {[lindex $spine_right 0] - 0.6 - $mp_width - 0.62}]
    set mp_x [expr {max($mp_x, $predriver_x1 + 0.2 - 0.62)}]
    set mp [fingers_plain sg13_hv_pmos $wf $l $nf_p $mp_x $row3]
    set mp_top [dict get $mp top]
    lassign [device_straps $mp $strap] pad_strap_mp vdd_strap_mp
    lassign [dict get $mp span] mp_x0 mp_x1

    set row3_top [expr {$mp_top + 0.62}]
    set tie3 [list [expr {$row3_top + 0.1}] [expr {$row3_top + 0.58}]]
    ntap_row [expr {$core_left - 0.2}] [expr {$width - $spine_width - $spine_inset - 0.5}] {*}$tie3
    rect nwell 0 $row3 $width [expr {[lindex $tie3 1] + 0.62}]

    # ------------------------------------------------------------------
    # Edge straps
    # ------------------------------------------------------------------

    set vdd_edge [list [expr {[lindex $tie3 1] + 0.3}] [expr {[lindex $tie3 1] + 0.3 + 2.0}]]
    set vss_edge [list [expr {[lindex $vdd_edge 1] + 0.4}] [expr {[lindex $vdd_edge 1] + 0.4 + 2.0}]]
    # the outer 1 um stays clear of metal2 and metal3 for the D pin
    set height [expr {[lindex $vss_edge 1] + 1.0}]
    rect metal3 0 {*}[lindex $vdd_edge 0] $width [lindex $vdd_edge 1]
    rect metal3 0 {*}[lindex $vss_edge 0] $width [lindex $vss_edge 1]

    # MP sources up into the IOVDD strap
    rect metal3 [expr {$mp_x0 - 0.15}] [lindex $vdd_strap_mp 0] [expr {$mp_x1 + 0.15}] [lindex $vdd_edge 0]

    # n+ ties up into the MP source metal3
    for {set xt [expr {$mp_x0 + 0.3}]} {$xt + 0.5 < $mp_x1} {set xt [expr {$xt + 2.0}]} {
        stack 1 3 $xt [lindex $tie3 0] [expr {$xt + 0.5}] [lindex $tie3 1]
    }

    # spines
    rect metal2 {*}[lindex $spine_left 0] 0 [lindex $spine_left 1] [lindex $vss_edge 1]
    stack 2 3 [lindex $spine_left 0] [lindex $vss_edge 0] [lindex $spine_left 1] [lindex $vss_edge 1]
    rect metal2 {*}[lindex $spine_right 0] 0 [lindex $spine_right 1] [lindex $vdd_edge 1]
    stack 2 3 [lindex $spine_right 0] [lindex $vdd_edge 0] [lindex $spine_right 1] [lindex $vdd_edge 1]

    # pad strap and drops to the output drains
    set pad_y0 [expr {$height - $pad_strap}]
    rect metal5 0 $pad_y0 $width $height
    set drop_low $core_left
    set drop_high [expr {[lindex $spine_right 0] - 0.3}]
    pad_drops [dict get $mp span] $pad_strap_mp $input_x $drop_low $drop_high $pad_y0
    pad_drops [dict get $mnc span] $pad_strap_mnc $input_x $drop_low $drop_high $pad_y0

    # ------------------------------------------------------------------
    # Pre-driver wiring in the gap
    # ------------------------------------------------------------------

    set t1 [expr {$row2_top + 0.45}]
    set t2 [expr {$row2_top + 1.15}]
    set t3 [expr {$row2_top + 1.85}]
    set t4 [expr {$row2_top + 2.55}]
    set iovdd_y [lindex $vdd_edge 0]

    foreach {name wp wn nf} $predriver {
        set inv [dict get $inverters $name]
        set n [dict get $inv n]
        set p [dict get $inv p]
        set x_in [dict get $inv x_in]
        set columns [dict get $n columns]

        # gate: one metal1 plate across the gap
        rect metal1 [expr {$x_in + 0.15}] [lindex [dict get $n gate_top] 0] \
            [lindex $columns end] [lindex [dict get $p gate_bottom] 1]

        # drains across the gap
        foreach xc [columns $n 1] {
            column_metal2 $xc [expr {[dict get $n top] - 0.03}] [expr {[dict get $p bottom] + 0.03}]
        }

        # sources to the tie rows
        foreach xc [columns $n 0] {
            column_metal2 $xc [lindex $tie2 0] [expr {[dict get $n bottom] + 0.03}]
            stack 1 2 [expr {$xc - 0.2}] [lindex $tie2 0] [expr {$xc + 0.2}] [lindex $tie2 1]
        }
        foreach xc [columns $p 0] {
            column_metal2 $xc [expr {[dict get $p top] - 0.03}] [expr {$iovdd_y + 0.5}]
            stack 1 2 [expr {$xc - 0.2}] [lindex $tie3 0] [expr {$xc + 0.2}] [lindex $tie3 1]
            stack 2 3 [expr {$xc - 0.2}] $iovdd_y [expr {$xc + 0.2}] [expr {$iovdd_y + 0.5}]
        }
        dict set inverters $name drains [columns $n 1]
    }

    # input LSB on metal4 to both first stages
    foreach name {A1 B1} {
        set x_in [dict get $inverters $name x_in]
        stack 1 4 [expr {$x_in + 0.15}] [expr {$t4 - 0.2}] [expr {$x_in + 0.55}] [expr {$t4 + 0.2}]
    }
    set b1_in [dict get $inverters B1 x_in]
    set a1_in [dict get $inverters A1 x_in]
    rect metal4 [expr {$a1_in + 0.15}] [expr {$t4 - 0.2}] [expr {$b1_in + 0.55}] [expr {$t4 + 0.2}]
    rect metal4 [expr {$input_x - $rail_width / 2.0}] 0 [expr {$input_x + $rail_width / 2.0}] [expr {$t4 + 0.2}]

    # first stage to final stage
    foreach {from to} {A1 A2 B1 B2} {
        track $t1 [dict get $inverters $from drains] [expr {[dict get $inverters $to x_in] + 0.35}]
        set x_in [dict get $inverters $to x_in]
        stack 1 3 [expr {$x_in + 0.15}] [expr {$t1 - 0.2}] [expr {$x_in + 0.55}] [expr {$t1 + 0.2}]
    }

    # chain B to the switch gate, chain A to the MP gate
    gate_drive $mns_x0 $mns_x1 [lindex [dict get $mns gate_top] 0] $t2 [dict get $inverters B2 drains]
    gate_drive $mp_x0 $mp_x1 [lindex [dict get $mp gate_bottom] 1] $t3 [dict get $inverters A2 drains]

    return [dict create height $height vbias $vbias_stub \
        vdd_edge $vdd_edge vss_edge $vss_edge pad [list $pad_y0 $height] \
        spine_left $spine_left spine_right $spine_right \
        mnc $mnc mns $mns mp $mp]
}

# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------

# Drain strap over the lower part of an output device and source strap
# over its upper part, both across the whole device; returns their rows
proc bdrv::device_straps {device strap} {
    set bottom [dict get $device bottom]
    set top [dict get $device top]
    set lower [list [expr {$bottom + 0.8}] [expr {$bottom + 0.8 + $strap}]]
    set upper [list [expr {$top - 0.8 - $strap}] [expr {$top - 0.8}]]
    strap_columns [dict get $device drains] {*}$lower [dict get $device span]
    strap_columns [dict get $device sources] {*}$upper [dict get $device span]
    return [list $lower $upper]
}

# Metal3 strap over device columns with a via2 on each column
proc bdrv::strap_columns {columns y0 y1 {span {}}} {
    if {$span eq ""} { set span [list [lindex $columns 0] [lindex $columns end]] }
    set x0 [expr {[lindex $span 0] - 0.15}]
    set x1 [expr {[lindex $span 1] + 0.15}]
    rect metal3 $x0 $y0 $x1 $y1
    foreach x $columns {
        column_via2 $x $y0 $y1
    }
}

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

# Drops from a device's pad strap up to the metal5 pad strap at pad_y0.
# They lie on one grid of x, so that the stripes of both devices line up
# wherever their spans overlap. Metal3 joins a drop beside a short span
# to its strap.
proc bdrv::pad_drops {span strap input_x low high pad_y0} {
    lassign $span x0 x1
    lassign $strap y0 y1
    foreach xd [drop_positions $x0 $x1 $input_x $low $high] {
        stack 3 5 $xd $y0 [expr {$xd + 1.5}] $y1
        rect metal5 $xd $y0 [expr {$xd + 1.5}] $pad_y0
        rect metal3 [expr {min($xd, $x0 - 0.15)}] $y0 [expr {max($xd + 1.5, $x1 + 0.15)}] $y1
    }
}

# Drop positions over a strap from x0 to x1 on a 2.5 um grid, between
# the limits low and high and clear of the metal4 input rail. A span too
# short for any drop on the grid gets the free grid position nearest its
# centre, and the drop's own metal3 lengthens the strap to it.
proc bdrv::drop_positions {x0 x1 input_x low high} {
    set inside {}
    set free {}
    set first [expr {ceil($low / 2.5) * 2.5}]
    for {set xd $first} {$xd + 1.5 <= $high} {set xd [expr {$xd + 2.5}]} {
        if {abs($xd + 0.75 - $input_x) < 1.5} continue
        lappend free $xd
        if {$xd >= $x0 + 0.3 && $xd + 1.5 <= $x1 - 0.3} { lappend inside $xd }
    }
    if {[llength $inside] > 0} { return $inside }

    set centre [expr {($x0 + $x1) / 2.0}]
    set nearest ""
    foreach xd $free {
        if {$nearest eq "" || abs($xd + 0.75 - $centre) < abs($nearest + 0.75 - $centre)} {
            set nearest $xd
        }
    }
    if {$nearest eq ""} {
        error "no drop position between $low and $high um"
    }
    return $nearest
}
