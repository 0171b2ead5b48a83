# ======================================================================
# fingers.tcl            Output fingers, ballast and their strap bands
# ======================================================================

namespace eval bdrv {
    # island contact to SalBlock edge, after Magic's 0.28 um growth (Sal.e)
    variable sal_clearance 0.48
    # diffusion contact width
    variable contact 0.16
    # gate poly to diffusion contact column centre
    variable column_gap 0.38


    # strap bands across the fingers, um: target height by the number of
    # nets the bands cycle through
    variable band_height {2 2.1 3 1.3}
    variable band_space  0.3
    variable mid_band    0.5

    # metal4 islands that lift the second net of a device to metal5, um
    # island count per band by the number of nets the bands cycle through
    variable island_width 2.0
    variable island_count {2 2 3 3}
    variable island_gap   0.3

    # growth of the other nets' metal5 islands under a metal5 plate, and
    # the least plate neck left between two of them, um
    variable island_widen 0.6
    variable plate_neck   0.6
}

# ----------------------------------------------------------------------
# Plain multi-finger device
# ----------------------------------------------------------------------

# One multi-finger device. Returns its drain and source columns, the
# span of the columns, the diffusion rows and the gate bar rows.
proc bdrv::fingers_plain {model w l nf x y} {
    set device [device $model $w $l $nf $x $y]
    set columns [dict get $device columns]
    return [dict create drains [columns $device 1] sources [columns $device 0] \
        span [list [lindex $columns 0] [lindex $columns end]] \
        bottom [dict get $device bottom] top [dict get $device top] \
        gate_bottom [dict get $device gate_bottom] gate_top [dict get $device gate_top]]
}

# ----------------------------------------------------------------------
# Stacked switch and cascode
# ----------------------------------------------------------------------

# Column plan of the stacked output row, left to right, from x0. Each
# finger of MNS and its finger of MNC share one diffusion, joined by a
# MID column, so the current between them never leaves the silicon.
# Plain:  S | MNS | MID | MNC | D | MNC | MID | MNS | S ...
# Island: S | MNS | MID | MNC | drain, ballast, island, ballast, drain |
#         MNC | MID | MNS | S ...
# Returns a list of {kind x} with kind S, MID, D (plain drain column),
# DRAIN (ballasted drain diffusion), ISLAND, and the device list
# {model x gate} with gate MNS or MNC.
proc bdrv::stacked_plan {style l s nf x0} {
    variable column_gap
    set pitch [expr {$l + $column_gap}]
    set columns [list [list S [expr {$x0 + 0.15}]]]
    set devices {}
    set x $x0

    if {$style eq "plain"} {
        for {set finger 0} {$finger < $nf} {incr finger} {
            set order [expr {$finger % 2 == 0 ? {MNS MNC} : {MNC MNS}}]
            set kinds [expr {$finger % 2 == 0 ? {MID D} : {MID S}}]
            foreach gate $order kind $kinds {
                lappend devices [list $gate $x]
                set x [expr {$x + $pitch}]
                lappend columns [list $kind [expr {$x + 0.15}]]
            }
        }
        return [list $columns $devices]
    }

    foreach pair [lrepeat [expr {$nf / 2}] {}] {
        lappend devices [list MNS $x] [list MNC [expr {$x + $pitch}]]
        set drain_left [expr {$x + 2 * $pitch + 0.15}]
        lappend columns [list MID [expr {$x + $pitch + 0.15}]] [list DRAIN $drain_left]
        lassign [ballast_plan $drain_left $s] island right_drain
        lappend columns [list ISLAND $island] [list DRAIN $right_drain]
        set x [expr {$right_drain - 0.15}]
        lappend devices [list MNC $x] [list MNS [expr {$x + $pitch}]]
        lappend columns [list MID [expr {$x + $pitch + 0.15}]] \
            [list S [expr {$x + 2 * $pitch + 0.15}]]
        set x [expr {$x + 2 * $pitch}]
    }
    return [list $columns $devices]
}

# Island centre and right drain column of one ballasted pair, from its
# left drain column
proc bdrv::ballast_plan {drain_left s} {
    variable sal_clearance
    variable contact
    set ballast_left [expr {$drain_left + $contact / 2.0 + $sal_clearance}]
    set island [expr {$ballast_left + $s + $sal_clearance + $contact / 2.0}]
    set right_drain [expr {$island + ($island - $drain_left)}]
    return [list [snap $island] [snap $right_drain]]
}

# Width of the stacked row from its first diffusion edge to its last
proc bdrv::stacked_width {style l s nf} {
    set columns [lindex [stacked_plan $style $l $s $nf 0] 0]
    return [expr {[lindex $columns end 1] + 0.15}]
}

# Draws the stacked row with its lower left corner at (x0, y). MNS
# gates are contacted at the top end only and MNC gates at the bottom
# end only, because abutting devices merge their gate bars. Returns the
# columns by kind, the diffusion rows and the gate pad rows.
proc bdrv::draw_stacked {style w l s nf x0 y} {
    lassign [stacked_plan $style $l $s $nf $x0] columns devices
    set gates {MNS {} MNC {}}
    foreach entry $devices {
        lassign $entry gate x
        set top_contact [expr {$gate eq "MNS"}]
        set device [device sg13_hv_nmos $w $l 1 $x $y $top_contact [expr {!$top_contact}]]
        dict lappend gates $gate [expr {$x + 0.15 + ($l + 0.38) / 2.0}]
    }
    set bottom [dict get $device bottom]
    set top [dict get $device top]

    set kinds {S {} MID {} D {} DRAIN {} ISLAND {}}
    foreach entry $columns {
        lassign $entry kind x
        dict lappend kinds $kind $x
    }
    foreach {left right} [dict get $kinds DRAIN] island [dict get $kinds ISLAND] {
        draw_ballast $left $right $island $l [dict get $kinds ISLAND] $bottom $top
    }

    set first [lindex $columns 0 1]
    set last [lindex $columns end 1]
    return [dict create columns $kinds span [list $first $last] \
        bottom $bottom top $top \
        gate_top [dict get $device gate_top] gate_bottom [dict get $device gate_bottom] \
        gates $gates]
}

# Drain diffusion, ballast, island, ballast, drain diffusion between the
# two drain columns of a ballasted pair, and the island's contact column
proc bdrv::draw_ballast {left right island l islands bottom top} {
    variable sal_clearance
    variable contact
    set edge [expr {$left + 0.15}]
    set ballast_left [expr {$left + $contact / 2.0 + $sal_clearance}]
    set island_left [expr {$island - $contact / 2.0 - $sal_clearance}]
    set island_right [expr {$island + $contact / 2.0 + $sal_clearance}]
    set ballast_right [expr {$right - $contact / 2.0 - $sal_clearance}]
    set far_edge [expr {$right - 0.15}]

    rect hvndiff $edge $bottom $ballast_left $top
    rect hvndiffres $ballast_left $bottom $island_left $top
    rect hvndiff $island_left $bottom $island_right $top
    rect hvndiffres $island_right $bottom $ballast_right $top
    rect hvndiff $ballast_right $bottom $far_edge $top
    island_column $island $bottom $top
}

# Contact column of an island, metal1 and metal2 as the generator draws
# the device's own columns
proc bdrv::island_column {x bottom top} {
    rect hvndiffc [expr {$x - 0.08}] [expr {$bottom + 0.07}] [expr {$x + 0.08}] [expr {$top - 0.07}]
    rect metal1 [expr {$x - 0.15}] [expr {$bottom + 0.07}] [expr {$x + 0.15}] [expr {$top - 0.07}]
    rect via1 [expr {$x - 0.10}] [expr {$bottom + 0.075}] [expr {$x + 0.10}] [expr {$top - 0.075}]
    rect metal2 [expr {$x - 0.10}] [expr {$bottom + 0.03}] [expr {$x + 0.10}] [expr {$top - 0.03}]
}

# Gate pads of one end joined on metal2: each pad is lengthened outwards
# on metal1 to hold a via1, and the bar runs over all of them. side is
# top or bottom; returns the bar's rows.
proc bdrv::gate_bar {xs row side x0 x1} {
    lassign $row y0 y1
    if {$side eq "top"} {
        set pad [list $y0 [expr {$y1 + 0.40}]]
        set bar [list [expr {$y1 + 0.08}] [expr {$y1 + 0.38}]]
    } else {
        set pad [list [expr {$y0 - 0.40}] $y1]
        set bar [list [expr {$y0 - 0.38}] [expr {$y0 - 0.08}]]
    }
    foreach x $xs {
        rect metal1 [expr {$x - 0.2}] {*}[lindex $pad 0] [expr {$x + 0.2}] [lindex $pad 1]
        rect via1 [expr {$x - 0.15}] {*}[lindex $bar 0] [expr {$x + 0.15}] [lindex $bar 1]
    }
    rect metal2 $x0 [lindex $bar 0] $x1 [lindex $bar 1]
    return $bar
}

# ----------------------------------------------------------------------
# Strap bands
# ----------------------------------------------------------------------

# Rows of the strap bands over fingers from bottom to top. The bands
# cycle through the nets, which carry the same current, so each gets the
# same number of bands. The first net (the plate) takes the band at the
# side its current leaves from (exit bottom or top), so the fewest plate
# currents cross the other nets' bands. with_mid adds a thin MID band
# in the middle. Returns a list of {net y0 y1}.
proc bdrv::band_rows {bottom top with_mid exit names} {
    variable band_height
    variable band_space
    variable mid_band
    set low [expr {$bottom + 0.08}]
    set high [expr {$top - 0.08}]
    set room [expr {$high - $low}]
    if {$with_mid} { set room [expr {$room - $mid_band - $band_space}] }

    set cycle [llength $names]
    set target [dict get $band_height $cycle]
    set count [expr {$cycle * max(1, round(($room + $band_space) / ($target + $band_space) / $cycle))}]
    set height [expr {($room + $band_space) / $count - $band_space}]

    set nets {}
    for {set band 0} {$band < $count} {incr band} {
        lappend nets [lindex $names [expr {$band % $cycle}]]
    }
    if {$exit eq "top"} { set nets [lreverse $nets] }
    if {$with_mid} { set nets [linsert $nets [expr {$count / 2}] mid] }

    set rows {}
    set y $low
    foreach net $nets {
        set size [expr {$net eq "mid" ? $mid_band : $height}]
        lappend rows [list $net [snap $y] [snap [expr {$y + $size}]]]
        set y [expr {$y + $size + $band_space}]
    }
    return $rows
}

# Widened metal1 and metal2 over the columns that carry output current.
# widths is {metal1 metal2}.
proc bdrv::widen_columns {xs bottom top widths} {
    lassign $widths metal1 metal2
    foreach x $xs {
        rect metal1 [expr {$x - $metal1 / 2}] [expr {$bottom + 0.07}] \
            [expr {$x + $metal1 / 2}] [expr {$top - 0.07}]
        rect metal2 [expr {$x - $metal2 / 2}] [expr {$bottom + 0.03}] \
            [expr {$x + $metal2 / 2}] [expr {$top - 0.03}]
    }
}

# Widths of the widened columns on a column pitch: beside narrow MID
# columns (stacked row) or beside another widened column (MP). Columns
# run in parallel over the whole finger, so the wide-line spaces apply
# (M1.e 0.22 um, M2.e 0.24 um). MP's widths are capped so that its last
# column keeps its space to the right spine.
proc bdrv::column_widths {pitch beside_mid} {
    if {$beside_mid} {
        return [list [expr {min(1.0, 2 * ($pitch - 0.37))}] [expr {min(1.04, 2 * ($pitch - 0.34))}]]
    }
    return [list [expr {min(0.76, $pitch - 0.22)}] [expr {min(0.74, $pitch - 0.24)}]]
}

# Via2 under a band over one widened column. Magic fills a painted
# contact area with cuts, two across the widened column here. Only the
# rows are inset: the column's metal2 runs on beyond the band, and the
# band's metal3 encloses the cuts by 0.05 um above and below.
proc bdrv::column_cuts {x y0 y1 width} {
    rect via2 [expr {$x - $width / 2}] [expr {$y0 + 0.045}] \
        [expr {$x + $width / 2}] [expr {$y1 - 0.045}]
}

# Contact area of a cut layer inside a metal rectangle. Magic keeps its
# cuts 0.005 um inside the painted area, so the area is inset by 0.045 um
# more, and every cut is enclosed by 0.05 um on all sides, which meets
# the endcap rules at strap ends and corners.
proc bdrv::cut_area {layer x0 y0 x1 y1} {
    rect $layer [expr {$x0 + 0.045}] [expr {$y0 + 0.045}] [expr {$x1 - 0.045}] [expr {$y1 - 0.045}]
}

# Strap bands over a device. nets is a list of {name columns}: the first
# net's columns reach a metal4 plate that covers the device, every other
# net's columns reach metal4 islands cut out of that plate and, through
# them, metal5 islands. With metal5 set to a net, that net's islands
# join a metal5 plate over the device, cut out around the others. MID
# columns, if any, are joined by their own thin band. Returns the bands,
# the islands of each net, and the plate's outline.
proc bdrv::draw_bands {nets mid bottom top x0 x1 exit widths {metal5 ""}} {
    variable island_widen
    set names [dict keys $nets]
    set plate [lindex $names 0]
    widen_columns [concat {*}[dict values $nets]] $bottom $top $widths
    set metal2 [lindex $widths 1]
    set left [expr {$x0 - $metal2 / 2}]
    set right [expr {$x1 + $metal2 / 2}]
    set rows [band_rows $bottom $top [expr {[llength $mid] > 0}] $exit $names]

    # metal3 bands and their via2
    foreach row $rows {
        lassign $row net y0 y1
        rect metal3 $left $y0 $right $y1
        if {$net eq "mid"} {
            foreach x $mid {
                rect via2 [expr {$x - 0.10}] [expr {$y0 + 0.045}] [expr {$x + 0.10}] [expr {$y1 - 0.045}]
            }
            continue
        }
        foreach x [dict get $nets $net] {
            column_cuts $x $y0 $y1 $metal2
        }
    }

    # metal4 plate with its via3 on the plate bands
    set plate_box [list $left [expr {$bottom - 0.1}] $right [expr {$top + 0.1}]]
    rect metal4 {*}$plate_box
    foreach row $rows {
        lassign $row net y0 y1
        if {$net eq $plate} { cut_area via3 $left $y0 $right $y1 }
    }

    # islands of the other nets
    set widen 0
    if {$metal5 ne "" && [lsearch -exact -not [lrange $names 1 end] $metal5] >= 0} {
        set widen $island_widen
    }
    set islands [band_islands $rows [lrange $names 1 end] $left $right $widen]
    dict for {net boxes} $islands {
        foreach box $boxes {
            hole metal4 $box
        }
    }
    # Under a metal5 plate the other nets' metal5 islands are widened,
    # so that each holds more TopVia1 cuts above it
    set upper $islands
    if {$metal5 ne ""} {
        rect metal5 $left [expr {$bottom + 0.08}] $right [expr {$top - 0.08}]
        dict for {net boxes} $islands {
            if {$net eq $metal5} continue
            set wide {}
            foreach box $boxes {
                lassign $box bx0 by0 bx1 by1
                set box [list [expr {$bx0 - $widen}] $by0 [expr {$bx1 + $widen}] $by1]
                hole metal5 $box
                lappend wide $box
            }
            dict set upper $net $wide
        }
    }
    dict for {net boxes} $islands {
        foreach box $boxes upper_box [dict get $upper $net] {
            rect metal4 {*}$box
            rect metal5 {*}$upper_box
            cut_area via3 {*}$box
            cut_area via4 {*}$box
        }
    }
    return [dict create rows $rows islands $upper plate $plate_box]
}

# Islands on every band of the given nets, with equal plate necks
# between them and beside them. Returns a dict of net to boxes.
proc bdrv::band_islands {rows names left right {widen 0}} {
    variable island_width
    variable island_count
    variable island_gap
    variable plate_neck
    set span [expr {$right - $left}]
    set width [expr {min($island_width, $span - 2 * $island_gap - 0.6)}]
    set count [dict get $island_count [expr {[llength $names] + 1}]]

    # Islands widened by widen on metal5 take that much more of each
    # neck from both sides, so on a narrow row fewer islands are drawn
    # rather than leave slivers of the metal5 plate between them.
    while {$count > 1} {
        set neck [expr {($span - $count * ($width + 2 * $island_gap)) / ($count + 1)}]
        if {$span >= $count * ($width + 2 * $island_gap) + 1.0
                && ($widen == 0 || $neck - 2 * $widen >= $plate_neck)} break
        incr count -1
    }
    set neck [expr {($span - $count * ($width + 2 * $island_gap)) / ($count + 1)}]
    set islands {}
    foreach name $names { dict set islands $name {} }
    foreach row $rows {
        lassign $row net y0 y1
        if {$net ni $names} continue
        for {set i 0} {$i < $count} {incr i} {
            set x [expr {$left + ($i + 1) * $neck + $island_gap + $i * ($width + 2 * $island_gap)}]
            dict lappend islands $net [list $x $y0 [expr {$x + $width}] $y1]
        }
    }
    return $islands
}

# Erases a layer around a box, island_gap beyond it
proc bdrv::hole {layer box} {
    variable island_gap
    lassign $box x0 y0 x1 y1
    box values [snap [expr {$x0 - $island_gap}]] [snap [expr {$y0 - $island_gap}]] \
        [snap [expr {$x1 + $island_gap}]] [snap [expr {$y1 + $island_gap}]]
    erase $layer
}
