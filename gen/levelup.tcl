# ======================================================================
# levelup.tcl            Level-up stage in the centre band
# ======================================================================

namespace eval bdrv {
    # level-up devices: model, total width, length, fingers
    variable levelup {
        XLI_N   sg13_lv_nmos 2.75 0.13 2
        XLI_P   sg13_lv_pmos 4.75 0.13 2
        XLN_P   sg13_hv_nmos 12   0.45 4
        XLN_N   sg13_hv_nmos 12   0.45 4
        XLP_P   sg13_hv_pmos 1.2  0.45 1
        XLP_N   sg13_hv_pmos 1.2  0.45 1
        XLB_P_N sg13_hv_nmos 2.15 0.45 1
        XLB_P_P sg13_hv_pmos 1.75 0.45 1
        XLB_N_N sg13_hv_nmos 3    0.45 1
        XLB_N_P sg13_hv_pmos 1.3  0.45 1
        XLV_N   sg13_hv_nmos 1    0.45 1
        XLH_N   sg13_hv_nmos 1    0.45 1
        XLV_P   sg13_hv_pmos 0.3  7.5  1
    }

    # distance of both device rows from the axis, room for three track
    # rows on each side, um
    variable band_row 3.2

    # track rows of the band, from the axis, um
    variable band_tracks {
        y_d   -1.75
        y_ls  -0.95
        y_lsb  0.95
        y_db   1.75
        y_buf  2.55
        half_track 0.15
    }
}

# Half height of the band: the taller side, from the axis over a row of
# devices, its tie row, its supply strap and the spine vias
proc bdrv::band_half {} {
    variable band_row
    set below 0
    foreach name [concat {XLI_N XLN_P XLN_N} [buffer_names N] {XLV_N XLH_N}] {
        lassign [levelup_size $name] model w
        set below [expr {max($below, $w + 0.74)}]
    }
    lassign [levelup_size XLI_P] model w
    set above [expr {$w + 0.37 + 1.03}]
    foreach name [concat {XLP_P XLP_N} [buffer_names P] XLV_P] {
        lassign [levelup_size $name] model w
        set above [expr {max($above, $w + 0.62 + 1.2)}]
    }
    set side [expr {$band_row + max($below + 0.3 + 0.48, $above) + 0.3 + 0.8 + 0.3 + 1.0}]
    return [format %.2f [expr {ceil($side * 20 - 1e-9) / 20.0}]]
}

# Buffers after the latch outputs on one side of the axis (N or P):
# XLB_P_* feeds the PADP half (input LS), XLB_N_* the PADN half
proc bdrv::buffer_names {side} {
    variable levelup
    set names {}
    foreach {inst model w l nf} $levelup {
        if {[string match XLB_?_$side $inst]} { lappend names $inst }
    }
    return $names
}

proc bdrv::levelup_size {name} {
    variable levelup
    foreach {inst model w l nf} $levelup {
        if {$inst eq $name} { return [list $model [expr {double($w) / $nf}] $l $nf] }
    }
    error "no level-up device $name"
}

# Left corner x of each NMOS of the band, left to right. Each PMOS sits
# over its NMOS partner with the same columns.
proc bdrv::band_places {} {
    variable origin
    set places {}
    set x_next 0
    foreach {name x} {XLI_N 5.0 XLN_P 9.5 XLN_N "" XLB_P_N "" XLB_N_N "" XLV_N "" XLH_N ""} {
        if {$x eq ""} { set x [expr {max($x_next, 12.5)}] }
        lassign [levelup_size $name] model w l nf
        dict set places $name $x
        set last [expr {[snap $x] + [lindex [dict get $origin $model] 0] + $nf * ($l + 0.38)}]
        set x_next [expr {$last + 2.2}]
    }
    return $places
}

# Right end of the band: the IOVDD well edge beyond the last column of
# either row. The long pull-up XLV_P starts over XLV_N and reaches past
# the NMOS row.
proc bdrv::band_right {} {
    variable origin
    set places [band_places]
    set name [lindex [dict keys $places] end]
    lassign [levelup_size $name] model w l nf
    set n_last [expr {[snap [dict get $places $name]] + [lindex [dict get $origin $model] 0] + $nf * ($l + 0.38)}]
    set x0 [expr {[snap [dict get $places XLV_N]] + [lindex [dict get $origin sg13_hv_nmos] 0]}]
    lassign [levelup_size XLV_P] model w l nf
    set p_last [expr {$x0 + $nf * ($l + 0.38)}]
    return [expr {max($n_last, $p_last) + 0.77}]
}

# ----------------------------------------------------------------------
# Band
# ----------------------------------------------------------------------

# Draws the band centred on y = 0: NMOS below the axis, PMOS above, the
# signal tracks between them, VSS and VDD straps at its edges and the
# IOVSS and IOVDD spines through it on metal3. D arrives on metal4 from
# below at d_x. The buffered latch outputs leave at input_x, LSB_BUF
# upwards to the PADP half and LS_BUF downwards to the PADN half.
proc bdrv::draw_levelup {width spine_left spine_right input_x d_x vbias} {
    set frame [dict create width $width hb [band_half] spine_left $spine_left \
        spine_right $spine_right input_x $input_x d_x $d_x vbias $vbias]
    set devices [place_band_devices]
    set ties [draw_band_wells $frame $devices]
    set straps [draw_band_supplies $frame $devices $ties]
    set drops [draw_band_latch $devices]
    draw_band_input $frame $devices $drops
    draw_band_buffers $frame $devices $drops
    draw_band_hold $frame $devices $straps
    return $straps
}

# ----------------------------------------------------------------------
# Band steps
# ----------------------------------------------------------------------

# NMOS on one row below the axis, each PMOS over its partner above it
proc bdrv::place_band_devices {} {
    variable band_row
    set devices {}
    set pairs {XLI_P XLI_N XLP_P XLN_P XLP_N XLN_N XLB_P_P XLB_P_N XLB_N_P XLB_N_N XLV_P XLV_N}
    dict for {name x} [band_places] {
        lassign [levelup_size $name] model w l nf
        dict set devices $name [device $model $w $l $nf $x [expr {-$band_row - $w - 0.74}]]
    }
    foreach {name partner} $pairs {
        lassign [levelup_size $name] model w l nf
        set x0 [lindex [dict get $devices $partner columns] 0]
        set offset [expr {$model eq "sg13_lv_pmos" ? 0.46 : 0.77}]
        dict set devices $name [device $model $w $l $nf [expr {$x0 - $offset}] $band_row]
    }
    return $devices
}

# VDD well of the thin PMOS, IOVDD well of the cross pair and buffers,
# and the substrate ties under the NMOS. Returns the tie rows.
proc bdrv::draw_band_wells {frame devices} {
    variable band_row
    dict with frame {}
    set p_lv [dict get $devices XLI_P]
    lassign [dict get $p_lv columns] c0
    set c_end [lindex [dict get $p_lv columns] end]
    set lv_tap [list [expr {[dict get $p_lv top] + 0.55}] [expr {[dict get $p_lv top] + 1.03}]]
    rect nwell [expr {$c0 - 0.46}] $band_row [expr {$c_end + 0.46}] [expr {[lindex $lv_tap 1] + 0.24}]
    rect nsubdiff [expr {$c0 - 0.15}] {*}[lindex $lv_tap 0] [expr {$c_end + 0.15}] [lindex $lv_tap 1]
    rect nsubdiffcont [expr {$c0 - 0.08}] [expr {[lindex $lv_tap 0] + 0.07}] \
        [expr {$c_end + 0.08}] [expr {[lindex $lv_tap 1] - 0.07}]
    rect metal1 [expr {$c0 - 0.15}] [lindex $lv_tap 0] [expr {$c_end + 0.15}] [lindex $lv_tap 1]

    set p_left [lindex [dict get $devices XLP_P columns] 0]
    set p_right [lindex [dict get $devices XLV_P columns] end]
    set hv_top 0
    foreach name [concat {XLP_P XLP_N} [buffer_names P]] {
        set hv_top [expr {max($hv_top, [dict get $devices $name top])}]
    }
    set hv_tap [list [expr {$hv_top + 0.72}] [expr {$hv_top + 1.2}]]
    rect nwell [expr {$p_left - 0.77}] $band_row [expr {$p_right + 0.77}] [expr {[lindex $hv_tap 1] + 0.62}]
    ntap_row [expr {$p_left - 0.15}] [expr {$p_right + 0.15}] {*}$hv_tap
    rect metal1 [expr {$p_right + 0.15}] [lindex $hv_tap 0] [lindex $spine_right 1] [lindex $hv_tap 1]
    stack 1 3 [lindex $spine_right 0] [lindex $hv_tap 0] [lindex $spine_right 1] [lindex $hv_tap 1]

    # substrate ties below the NMOS
    set n_bottom 0
    foreach name {XLI_N XLN_P XLN_N} {
        set n_bottom [expr {min($n_bottom, [dict get $devices $name bottom])}]
    }
    set ptap [list [expr {$n_bottom - 0.37 - 0.3 - 0.48}] [expr {$n_bottom - 0.37 - 0.3}]]
    ptap_row [expr {[lindex $spine_left 1] + 0.5}] [expr {$p_right + 0.5}] {*}$ptap
    rect metal1 [lindex $spine_left 0] [lindex $ptap 0] [expr {[lindex $spine_left 1] + 0.5}] [lindex $ptap 1]
    stack 1 3 [lindex $spine_left 0] [lindex $ptap 0] [lindex $spine_left 1] [lindex $ptap 1]
    return [dict create lv_tap $lv_tap hv_tap $hv_tap ptap $ptap]
}

# VSS and VDD rails with their TopMetal1 straps, the spines through the
# band and the source columns to the rails and tie rows
proc bdrv::draw_band_supplies {frame devices ties} {
    variable rail_width
    dict with frame {}
    dict with ties {}
    set p_lv [dict get $devices XLI_P]
    set vss_strap [list [expr {-$hb + 1.3}] [expr {-$hb + 2.1}]]
    set vdd_strap [list [expr {$hb - 2.1}] [expr {$hb - 1.3}]]
    rect metal2 0 {*}[lindex $vss_strap 0] $width [lindex $vss_strap 1]
    rect metal2 0 {*}[lindex $vdd_strap 0] $width [lindex $vdd_strap 1]

    # TopMetal1 over both rails, each 2.0 um wide and 2.0 um from the
    # IOVSS strap beyond the band edge, so that a block can lay TopMetal2
    # exactly over it
    set vss_top [list [expr {-$hb + 1.0}] [expr {-$hb + 3.0}]]
    set vdd_top [list [expr {$hb - 3.0}] [expr {$hb - 1.0}]]
    set input_rail [list [expr {$input_x - $rail_width / 2.0}] [expr {$input_x + $rail_width / 2.0}]]
    foreach strap [list $vss_strap $vdd_strap] strap_top [list $vss_top $vdd_top] {
        rect metal6 0 {*}[lindex $strap_top 0] $width [lindex $strap_top 1]
        foreach x [stack_positions 2.6 [expr {$width - 2.6}] [list $input_rail $vbias]] {
            stack 2 6 $x [lindex $strap 0] [expr {$x + 1.5}] [lindex $strap 1]
        }
    }

    foreach spine [list $spine_left $spine_right] {
        rect metal3 {*}[lindex $spine 0] -$hb [lindex $spine 1] $hb
        stack 2 3 [lindex $spine 0] -$hb [lindex $spine 1] [expr {-$hb + 1.0}]
        stack 2 3 [lindex $spine 0] [expr {$hb - 1.0}] [lindex $spine 1] $hb
    }

    set n_lv [dict get $devices XLI_N]
    foreach xc [columns $n_lv 0] {
        column_metal2 $xc [lindex $vss_strap 1] [expr {[dict get $n_lv bottom] + 0.03}]
    }
    foreach xc [columns $p_lv 0] {
        column_metal2 $xc [expr {[dict get $p_lv top] - 0.03}] [lindex $vdd_strap 0]
        stack 1 2 [expr {$xc - 0.2}] {*}[lindex $lv_tap 0] [expr {$xc + 0.2}] [lindex $lv_tap 1]
        rect metal2 [expr {$xc - 0.2}] [lindex $lv_tap 0] [expr {$xc + 0.2}] [lindex $vdd_strap 0]
    }
    foreach {name parity} [concat {XLN_P 0 XLN_N 0} {*}[lmap name [buffer_names N] {list $name 0}] {XLV_N 1 XLH_N 0}] {
        set n [dict get $devices $name]
        foreach xc [columns $n $parity] {
            column_metal2 $xc [lindex $ptap 0] [expr {[dict get $n bottom] + 0.03}]
            stack 1 2 [expr {$xc - 0.2}] [lindex $ptap 0] [expr {$xc + 0.2}] [lindex $ptap 1]
        }
    }
    foreach {name parity} [concat {XLP_P 0 XLP_N 0} {*}[lmap name [buffer_names P] {list $name 0}] {XLV_P 1}] {
        set p [dict get $devices $name]
        foreach xc [columns $p $parity] {
            column_metal2 $xc [expr {[dict get $p top] - 0.03}] [lindex $hv_tap 1]
            stack 1 2 [expr {$xc - 0.2}] [lindex $hv_tap 0] [expr {$xc + 0.2}] [lindex $hv_tap 1]
        }
    }

    return [dict create vss $vss_strap vdd $vdd_strap vss_top $vss_top vdd_top $vdd_top]
}

# Input inverter, cross-coupled latch and the gate drops onto the
# tracks. Returns the drop x of each latch device.
proc bdrv::draw_band_latch {devices} {
    variable band_tracks
    dict with band_tracks {}
    set n_lv [dict get $devices XLI_N]
    set p_lv [dict get $devices XLI_P]

    # input inverter: one gate plate, drain DB across the middle
    set columns [dict get $n_lv columns]
    rect metal1 [expr {[lindex $columns 0] - 0.75}] [lindex [dict get $n_lv gate_top] 0] \
        [lindex $columns end] [lindex [dict get $p_lv gate_bottom] 1]
    foreach xc [columns $n_lv 1] {
        column_metal2 $xc [expr {[dict get $n_lv top] - 0.03}] [expr {[dict get $p_lv bottom] + 0.03}]
    }

    # cross pair and pull-downs: the first drain across the middle to the
    # PMOS, further pull-down drains up to their track, gates by drops
    foreach {n p y} [list XLN_P XLP_P $y_lsb XLN_N XLP_N $y_ls] {
        set nd [dict get $devices $n]
        set pd [dict get $devices $p]
        lassign [dict get $nd columns] s0 d0
        column_metal2 $d0 [expr {[dict get $nd top] - 0.03}] [expr {[dict get $pd bottom] + 0.03}]
        foreach xc [lrange [columns $nd 1] 1 end] {
            column_metal2 $xc [expr {[dict get $nd top] - 0.03}] [expr {$y + $half_track}]
            column_via2 $xc [expr {$y - $half_track}] [expr {$y + $half_track}]
        }
        lassign [dict get $nd gate_top] gy0 gy1
        rect metal1 [expr {$s0 - 0.75}] $gy0 $s0 $gy1
        lassign [dict get $pd gate_bottom] gy0 gy1
        rect metal1 $d0 $gy0 [expr {$d0 + 0.75}] $gy1
    }
    set drop_n {}
    set drop_p {}
    foreach {n p} {XLN_P XLP_P XLN_N XLP_N} {
        lassign [dict get $devices $n columns] s0 d0
        dict set drop_n $n [expr {$s0 - 0.55}]
        dict set drop_p $p [expr {$d0 + 0.55}]
    }

    # gate drops onto the tracks
    foreach {name y} [list XLN_P $y_d XLN_N $y_db] {
        set x [dict get $drop_n $name]
        set gy [lindex [dict get $devices $name gate_top] 0]
        rect metal1 [expr {$x - 0.2}] $gy [expr {$x + 0.2}] $y
        cstack 1 3 $x $y 0.4 0.4
    }
    foreach {name y} [list XLP_P $y_ls XLP_N $y_lsb] {
        set x [dict get $drop_p $name]
        set gy [lindex [dict get $devices $name gate_bottom] 1]
        rect metal1 [expr {$x - 0.2}] $y [expr {$x + 0.2}] $gy
        cstack 1 3 $x $y 0.4 0.4
    }
    set x_inv [expr {[lindex $columns 0] - 0.55}]
    cstack 1 3 $x_inv $y_d 0.4 0.4
    return [dict create n $drop_n p $drop_p]
}

# D from below on metal4 to its track, DB to the LS pull-down, and the
# latch outputs onto their tracks
proc bdrv::draw_band_input {frame devices drops} {
    variable band_tracks
    variable rail_width
    dict with frame {}
    dict with band_tracks {}
    set rail [expr {$rail_width / 2.0}]
    set drop_n [dict get $drops n]
    set n_lv [dict get $devices XLI_N]

    # D: metal4 from below, over to its track
    set d_land [expr {$input_x - $rail_width / 2.0 - 0.7}]
    rect metal4 [expr {$d_x - $rail}] -$hb [expr {$d_x + $rail}] [expr {$y_d + 0.2}]
    rect metal4 [expr {$d_x - $rail}] [expr {$y_d - 0.2}] $d_land [expr {$y_d + 0.2}]
    stack 3 4 [expr {$d_land - 0.4}] [expr {$y_d - 0.2}] $d_land [expr {$y_d + 0.2}]
    rect metal3 [expr {$d_land - 0.4}] [expr {$y_d - $half_track}] [dict get $drop_n XLN_P] [expr {$y_d + $half_track}]

    # DB from the input inverter to the LS pull-down gate
    set db_x [lindex [columns $n_lv 1] 0]
    column_via2 $db_x [expr {$y_db - $half_track}] [expr {$y_db + $half_track}]
    rect metal3 [expr {$db_x - 0.15}] [expr {$y_db - $half_track}] [dict get $drop_n XLN_N] [expr {$y_db + $half_track}]

    # LSB and LS from the latch drains
    set lsb_x [lindex [dict get $devices XLN_P columns] 1]
    set ls_x [lindex [dict get $devices XLN_N columns] 1]
    column_via2 $lsb_x [expr {$y_lsb - $half_track}] [expr {$y_lsb + $half_track}]
    column_via2 $ls_x [expr {$y_ls - $half_track}] [expr {$y_ls + $half_track}]
}

# Each latch output drives one buffer, whose output leaves the band on
# the metal4 rail at input_x
proc bdrv::draw_band_buffers {frame devices drops} {
    variable band_tracks
    variable rail_width
    dict with frame {}
    dict with band_tracks {}
    set rail [expr {$rail_width / 2.0}]
    set drop_p [dict get $drops p]
    set lsb_x [lindex [dict get $devices XLN_P columns] 1]

    set buffers [dict create XLB_P [list XLB_P_N XLB_P_P $y_ls $y_buf] \
                             XLB_N [list XLB_N_N XLB_N_P $y_lsb [expr {-$y_buf}]]]
    set x_in {}
    foreach buffer {XLB_P XLB_N} {
        lassign [dict get $buffers $buffer] n p y_in y_out
        set nd [dict get $devices $n]
        set pd [dict get $devices $p]
        set columns [dict get $nd columns]
        rect metal1 [expr {[lindex $columns 0] - 0.75}] [lindex [dict get $nd gate_top] 0] \
            [lindex $columns end] [lindex [dict get $pd gate_bottom] 1]
        foreach xc [columns $nd 1] {
            column_metal2 $xc [expr {[dict get $nd top] - 0.03}] [expr {[dict get $pd bottom] + 0.03}]
            column_via2 $xc [expr {$y_out - $half_track}] [expr {$y_out + $half_track}]
        }
        dict set x_in $buffer [expr {[lindex $columns 0] - 0.55}]
        cstack 1 3 [dict get $x_in $buffer] $y_in 0.4 0.4
        rect metal3 [expr {$input_x - 0.2}] [expr {$y_out - $half_track}] \
            [expr {[lindex [columns $nd 1] end] + 0.15}] [expr {$y_out + $half_track}]
        cstack 3 4 $input_x $y_out 0.4 0.4
    }
    rect metal3 [expr {$lsb_x - 0.15}] [expr {$y_lsb - $half_track}] [dict get $x_in XLB_N] [expr {$y_lsb + $half_track}]
    rect metal3 [dict get $drop_p XLP_P] [expr {$y_ls - $half_track}] [dict get $x_in XLB_P] [expr {$y_ls + $half_track}]
    rect metal4 [expr {$input_x - $rail}] [expr {$y_buf - 0.2}] [expr {$input_x + $rail}] $hb
    rect metal4 [expr {$input_x - $rail}] -$hb [expr {$input_x + $rail}] [expr {-$y_buf + 0.2}]
}

# VDD-present stage: XLV_N and the long pull-up XLV_P, both gated by VDD,
# make VDDOFF, which holds LS low through XLH_N while VDD is off. The
# VDD feed rises on metal2 from the XLV_N gate through the XLV_P gate bar
# to the VDD rail. VDDOFF runs on the LS_BUF track row beyond its end.
proc bdrv::draw_band_hold {frame devices straps} {
    variable band_tracks
    dict with frame {}
    dict with band_tracks {}
    set sense [dict get $devices XLV_N]
    set pull [dict get $devices XLV_P]
    set hold [dict get $devices XLH_N]
    lassign [dict get $sense columns] off_x source_x
    lassign [dict get $hold columns] hold_source hold_drain
    set y_off [expr {-$y_buf}]

    # VDD to both gates
    set vdd_x [expr {$source_x + 0.55}]
    lassign [dict get $sense gate_top] gy0 gy1
    rect metal1 $source_x $gy0 [expr {$source_x + 0.75}] $gy1
    set y_via [expr {$gy1 + 0.5}]
    rect metal1 [expr {$vdd_x - 0.2}] $gy0 [expr {$vdd_x + 0.2}] $y_via
    cstack 1 2 $vdd_x $y_via 0.4 0.4
    lassign [dict get $pull gate_bottom] gy0 gy1
    cstack 1 2 $vdd_x [expr {($gy0 + $gy1) / 2.0}] 0.4 0.4
    rect metal2 [expr {$vdd_x - 0.15}] $y_via [expr {$vdd_x + 0.15}] [lindex [dict get $straps vdd] 1]

    # The contacts of the narrow pull-up hold too little metal1, so each
    # column's metal1 is widened away from the gate
    lassign [dict get $pull columns] pull_drain pull_source
    set y_mid [expr {([dict get $pull bottom] + [dict get $pull top]) / 2.0}]
    rect metal1 [expr {$pull_drain - 0.45}] [expr {$y_mid - 0.105}] $pull_drain [expr {$y_mid + 0.105}]
    rect metal1 $pull_source [expr {$y_mid - 0.105}] [expr {$pull_source + 0.45}] [expr {$y_mid + 0.105}]

    # VDDOFF: sense drain up to the pull-up drain, across to the hold gate
    column_metal2 $off_x [expr {[dict get $sense top] - 0.03}] [expr {[dict get $pull bottom] + 0.03}]
    column_via2 $off_x [expr {$y_off - $half_track}] [expr {$y_off + $half_track}]
    set gate_x [expr {$hold_source - 0.55}]
    lassign [dict get $hold gate_top] gy0 gy1
    rect metal1 [expr {$hold_source - 0.75}] $gy0 $hold_source $gy1
    rect metal1 [expr {$gate_x - 0.2}] $gy0 [expr {$gate_x + 0.2}] $y_off
    cstack 1 3 $gate_x $y_off 0.4 0.4
    rect metal3 [expr {$off_x - 0.15}] [expr {$y_off - $half_track}] $gate_x [expr {$y_off + $half_track}]

    # LS: the latch track carried on to the hold drain
    set ls_end [expr {[lindex [dict get $devices XLB_P_N columns] 0] - 0.55}]
    column_metal2 $hold_drain [expr {[dict get $hold top] - 0.03}] [expr {$y_ls + $half_track}]
    column_via2 $hold_drain [expr {$y_ls - $half_track}] [expr {$y_ls + $half_track}]
    rect metal3 $ls_end [expr {$y_ls - $half_track}] [expr {$hold_drain + 0.15}] [expr {$y_ls + $half_track}]
}
