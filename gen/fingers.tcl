# ======================================================================
# fingers.tcl            Output fingers: plain and ballasted styles
# ======================================================================

namespace eval bdrv {
    # island contact to SalBlock edge, after Magic's 0.28 um growth (Sal.e)
    variable sal_clearance 0.48
    # diffusion contact width
    variable contact 0.16
}

# ----------------------------------------------------------------------
# Plain fingers
# ----------------------------------------------------------------------

# One multi-finger device. Returns the columns to strap as drain and as
# source, the span of the columns and the gate bar rows.
proc bdrv::fingers_plain {model w l nf x y} {
    set device [device $model $w $l $nf $x $y]
    set columns [dict get $device columns]
    return [dict create drains [columns $device 1] sources [columns $device 0] \
        span [list [lindex $columns 0] [lindex $columns end]] \
        bottom [dict get $device bottom] top [dict get $device top] \
        gate_bottom [dict get $device gate_bottom] gate_top [dict get $device gate_top] \
        islands {} ballasts {} bbox [dict get $device bbox]]
}

# Width of a ballasted NMOS of nf fingers, from the first diffusion edge
# to the last
proc bdrv::ballasted_width {l s nf} {
    set pairs [expr {$nf / 2}]
    set pair_pitch [expr {3.0 + 2 * $l + 2 * $s}]
    set pair_width [expr {3.3 + 2 * $l + 2 * $s}]
    return [snap [expr {($pairs - 1) * $pair_pitch + $pair_width}]]
}

# ----------------------------------------------------------------------
# Ballasted fingers
# ----------------------------------------------------------------------

# Fingers in pairs: gate, drain diffusion, ballast, island, ballast,
# drain diffusion, gate. Each finger is a one-finger device of the kit's
# generator; the drain extension, the SalBlock ballast (hvndiffres) and
# the island with its contact column are painted between the two drains
# of a pair. Neighbouring pairs share their source column.
proc bdrv::fingers_ballasted {w l nf s x y} {
    variable sal_clearance
    variable contact

    set drains {}
    set sources {}
    set islands {}
    set ballasts {}
    set left $x
    set bottom ""
    for {set pair 0} {$pair < $nf / 2} {incr pair} {
        set first [device sg13_hv_nmos $w $l 1 $left $y]
        set bottom [dict get $first bottom]
        set top [dict get $first top]
        lassign [dict get $first columns] source_left drain_left

        # drain extension, ballast, island, ballast, drain extension
        set edge [expr {$left + 0.68 + $l}]
        set ballast_left [expr {$drain_left + $contact / 2.0 + $sal_clearance}]
        set island_left [expr {$ballast_left + $s}]
        set island_width [expr {2 * $sal_clearance + $contact}]
        set island_right [expr {$island_left + $island_width}]
        set ballast_right [expr {$island_right + $s}]
        set right [expr {$ballast_right + ($ballast_left - $edge)}]
        set island [snap [expr {$island_left + $island_width / 2.0}]]

        rect hvndiff $edge $bottom $ballast_left $top
        rect hvndiffres $ballast_left $bottom $island_left $top
        rect hvndiff $island_left $bottom $island_right $top
        rect hvndiffres $island_right $bottom $ballast_right $top
        rect hvndiff $ballast_right $bottom $right $top
        island_column $island $bottom $top

        set second [device sg13_hv_nmos $w $l 1 $right $y]
        lassign [dict get $second columns] drain_right source_right

        lappend sources $source_left $source_right
        lappend drains $drain_left $drain_right
        lappend islands $island
        lappend ballasts [list $ballast_left $island_left] [list $island_right $ballast_right]

        # join the gate contacts of both fingers
        foreach row {gate_bottom gate_top} {
            lassign [dict get $first $row] y0 y1
            rect metal1 $source_left $y0 $source_right $y1
        }
        set left [expr {$right + 0.38 + $l}]
        set gate_bottom [dict get $first gate_bottom]
        set gate_top [dict get $first gate_top]
    }
    set sources [lsort -real -unique $sources]

    # one gate bar along each end
    foreach row {gate_bottom gate_top} {
        lassign [set $row] y0 y1
        rect metal1 [lindex $sources 0] $y0 [lindex $sources end] $y1
    }
    return [dict create drains $islands sources $sources finger_drains $drains \
        span [list [lindex $sources 0] [lindex $sources end]] \
        bottom $bottom top $top gate_bottom $gate_bottom gate_top $gate_top \
        islands $islands ballasts $ballasts]
}

# Contact column of an island, metal1 and metal2 as the generator draws
# the device's own columns
proc bdrv::island_column {x bottom top} {
    rect hvndiffc [expr {$x - 0.08}] [expr {$bottom + 0.07}] [expr {$x + 0.08}] [expr {$top - 0.07}]
    rect metal1 [expr {$x - 0.15}] [expr {$bottom + 0.07}] [expr {$x + 0.15}] [expr {$top - 0.07}]
    rect via1 [expr {$x - 0.10}] [expr {$bottom + 0.075}] [expr {$x + 0.10}] [expr {$top - 0.075}]
    rect metal2 [expr {$x - 0.10}] [expr {$bottom + 0.03}] [expr {$x + 0.10}] [expr {$top - 0.03}]
}
