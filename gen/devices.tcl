# ======================================================================
# devices.tcl            Kit device generators and their geometry
# ======================================================================

namespace eval bdrv {
    variable device_count 0

    # offset of the first diffusion column and of the diffusion edge from
    # the generated cell's corner, without guard ring, um
    variable origin {
        sg13_hv_nmos {0.15 0.37}
        sg13_hv_pmos {0.77 0.62}
        sg13_lv_nmos {0.15 0.37}
        sg13_lv_pmos {0.46 0.37}
    }

    # gate poly to diffusion contact column centre, um
    variable column_gap 0.38
}

# ----------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------

# Places a kit device with its lower left corner at (x, y) and returns
# its geometry: a dict of columns (x of each source or drain column),
# diffusion bottom and top, gate bar rows and bounding box. The gate
# contact rows at the top and bottom end can be left out, because two
# devices that share a column also merge their gate bars there.
proc bdrv::device {model w l nf x y {top_contact 1} {bottom_contact 1}} {
    variable device_count
    variable origin
    variable column_gap

    # Without its bottom contact row the generator starts the diffusion
    # 0.19 um lower, so the cell is raised to keep every diffusion edge
    # at the same height.
    set name dev[incr device_count]
    set raise [expr {$bottom_contact ? 0 : 0.19}]
    box values [snap $x] [snap [expr {$y + $raise}]] [snap $x] [snap [expr {$y + $raise}]]
    magic::gencell sg13g2::$model $name w $w l $l nf $nf guard 0 \
        topc $top_contact botc $bottom_contact conn_gates 1 viagate 0
    select cell $name
    set bbox [box values]
    select clear

    lassign [dict get $origin $model] column_x diffusion_y
    set pitch [expr {$l + $column_gap}]
    set columns {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend columns [snap [expr {$x + $column_x + $i * $pitch}]]
    }
    set bottom [snap [expr {$y + $diffusion_y}]]
    set top [snap [expr {$bottom + $w}]]
    return [dict create model $model w $w l $l nf $nf columns $columns \
        bottom $bottom top $top \
        gate_bottom [list [snap [expr {$bottom - 0.30}]] [snap [expr {$bottom - 0.14}]]] \
        gate_top [list [snap [expr {$top + 0.14}]] [snap [expr {$top + 0.30}]]] \
        bbox $bbox]
}

# Column x of the drains (odd) or sources (even) of a device
proc bdrv::columns {device parity} {
    set result {}
    set i 0
    foreach x [dict get $device columns] {
        if {($i % 2) == $parity} { lappend result $x }
        incr i
    }
    return $result
}

# ----------------------------------------------------------------------
# Column wiring
# ----------------------------------------------------------------------

# Metal2 extension of a column from the diffusion to y
proc bdrv::column_metal2 {x y0 y1} {
    rect metal2 [expr {$x - 0.10}] $y0 [expr {$x + 0.10}] $y1
}

# Metal1 extension of a column from the diffusion to y
proc bdrv::column_metal1 {x y0 y1} {
    rect metal1 [expr {$x - 0.15}] $y0 [expr {$x + 0.15}] $y1
}

# Via2 from a column's metal2 onto a metal3 strap spanning y0 to y1
proc bdrv::column_via2 {x y0 y1} {
    rect metal2 [expr {$x - 0.10}] $y0 [expr {$x + 0.10}] $y1
    rect via2 [expr {$x - 0.10}] [expr {$y0 + 0.05}] [expr {$x + 0.10}] [expr {$y1 - 0.05}]
}

# ----------------------------------------------------------------------
# Substrate and well ties
# ----------------------------------------------------------------------

# Row of P+ substrate ties (IOVSS) with a full metal1 strip
proc bdrv::ptap_row {x0 x1 y0 y1} {
    rect hvpsubdiff $x0 $y0 $x1 $y1
    rect hvpsubdiffcont [expr {$x0 + 0.07}] [expr {$y0 + 0.07}] \
        [expr {$x1 - 0.07}] [expr {$y1 - 0.07}]
    rect metal1 $x0 $y0 $x1 $y1
}

# Row of N+ well ties (IOVDD) inside an nwell that the caller paints
proc bdrv::ntap_row {x0 x1 y0 y1} {
    rect hvnsubdiff $x0 $y0 $x1 $y1
    rect hvnsubdiffcont [expr {$x0 + 0.07}] [expr {$y0 + 0.07}] \
        [expr {$x1 - 0.07}] [expr {$y1 - 0.07}]
    rect metal1 $x0 $y0 $x1 $y1
}
