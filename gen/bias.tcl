# ======================================================================
# bias.tcl               Bias cell: VBIAS filtered from IOVDD
# ======================================================================

namespace eval bdrv {
    # decoupling capacitor rows: finger width, gate length, most fingers
    variable bias_cap {12 4.0 8}
    # rppd from IOVDD to VBIAS: width, length, x of its corner
    variable bias_resistor {0.5 30 1.0}
    # x of the metal4 VBIAS run from the capacitors and the resistor to
    # the axis, um
    variable bias_run 1.6
}

# ----------------------------------------------------------------------
# Bias cell
# ----------------------------------------------------------------------

# Draws bdrv_bias in cell `name` on the tracks of a slice: two rows of
# thick-oxide MOS capacitors in each free region between a pad strap and
# the inner IOVSS strap, and the rppd from IOVDD to VBIAS at the left end
# of the upper region. The right end stays clear for the IOVDD spine of
# the frame. Returns the width and height.
proc bdrv::draw_bias {name tracks width} {
    variable bias_run
    variable bias_resistor
    random seed 1
    cellname create ${name}_draw
    load ${name}_draw

    set lower [list [expr {[lindex [dict get $tracks PADN metal5] 1] + 1.0}] \
                    [expr {[lindex [dict get $tracks IOVSS] 0 0] - 1.0}]]
    set upper [list [expr {[lindex [dict get $tracks IOVSS] 1 1] + 1.0}] \
                    [expr {[lindex [dict get $tracks PADP metal5] 0] - 1.0}]]

    # capacitors; in the upper region they start right of the resistor
    lassign $bias_resistor w l resistor_x
    set ring_right [expr {$resistor_x + $w + 1.2}]
    set right [expr {$width - 3.0}]
    set gates [bias_caps $lower [expr {$bias_run + 1.0}] $right \
        [lindex [dict get $tracks IOVSS] 0] below]
    lappend gates {*}[bias_caps $upper [expr {$ring_right + 1.6}] $right \
        [lindex [dict get $tracks IOVSS] 1] above]

    # VBIAS run on metal4 from every gate bar to the axis rail
    set ys [concat [dict get $tracks VBIAS] $gates]
    rect metal4 [expr {$bias_run - 0.5}] [tcl::mathfunc::min {*}$ys] \
        [expr {$bias_run + 0.5}] [tcl::mathfunc::max {*}$ys]

    bias_resistor $tracks $upper [expr {$ring_right + 1.9}]
    frame_joins $tracks $width
    flatten -nolabels $name
    load $name
    frame_pins $tracks $width {VBIAS output PADP inout PADN inout}
    return [list $width [dict get $tracks height]]
}

# Two capacitor rows in a region, each above a tie row, from x0 to x1.
# Sources, drains and ties go on metal2 columns to a metal3 plate over
# the region, which reaches the inner IOVSS strap on the side `side`
# (below or above the region) and stacks up to it. Gate bars stack up to
# metal4 left of the row and run to the VBIAS run. Returns the y of
# every gate stack.
proc bdrv::bias_caps {region x0 x1 strap side} {
    variable bias_cap
    variable bias_run
    lassign $bias_cap w l most
    lassign $region y0 y1
    set step [expr {($y1 - $y0) / 2.0}]
    set count [expr {min($most, int(($x1 - $x0 - 0.9) / ($l + 0.38)))}]
    set row_x0 [expr {$x0 + 0.3}]
    set gate_rows {}
    set ties {}

    foreach row {0 1} {
        set base [expr {$y0 + $row * $step}]
        set tie [list $base [expr {$base + 0.48}]]
        lappend ties $tie
        ptap_row $row_x0 $x1 {*}$tie
        stack 1 2 $row_x0 [lindex $tie 0] $x1 [lindex $tie 1]
        set device [device sg13_hv_nmos $w $l $count [expr {$x0 + 0.6}] [expr {$base + 0.78}]]
        foreach x [dict get $device columns] {
            column_metal2 $x [expr {$base + 0.4}] [expr {[dict get $device top] - 0.03}]
        }
        foreach bar {gate_bottom gate_top} {
            lassign [dict get $device $bar] g0 g1
            set stack_x [expr {$x0 - 0.9}]
            rect metal1 $stack_x $g0 [lindex [dict get $device columns] 0] $g1
            stack 1 4 $stack_x [expr {$g1 - 0.5}] [expr {$stack_x + 0.5}] $g1
            rect metal4 [expr {$bias_run - 0.5}] [expr {$g1 - 0.5}] [expr {$stack_x + 0.5}] $g1
            lappend gate_rows $g1
        }
    }

    # IOVSS: metal3 stripes from the tie rows to the strap, stacked up
    # to it
    lassign $strap s0 s1
    set reach [expr {$side eq "below" ? $s1 : $s0}]
    foreach x [stack_positions [expr {$row_x0 + 0.3}] [expr {$x1 - 0.3}] {}] {
        set stripe [list $x [expr {$x + 1.5}]]
        rect metal3 [lindex $stripe 0] [tcl::mathfunc::min $y0 $reach] [lindex $stripe 1] \
            [tcl::mathfunc::max $y1 $reach]
        foreach tie $ties {
            cut_area via2 [lindex $stripe 0] [lindex $tie 0] [lindex $stripe 1] [lindex $tie 1]
        }
        strap_stack 3 $x $s0 $s1
    }
    return $gate_rows
}

# rppd from the IOVDD strap at the top edge to the VBIAS run, at the left
# end of the upper region. Its bottom head stacks onto the run; its top
# head rises on metal2 and metal3 under the pad strap to the IOVDD strap.
# The guard ring is a substrate tie and joins the capacitors' IOVSS plate
# at plate_x.
proc bdrv::bias_resistor {tracks region plate_x} {
    variable bias_resistor
    variable bias_run
    lassign $bias_resistor w l x
    set y [expr {[lindex $region 0] + 0.5}]
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    magic::gencell sg13g2::rppd bias_r w $w l $l bar 0

    # heads: metal2 strips over the contact rows
    set head_x0 [expr {$x + 0.63}]
    set head_x1 [expr {$x + $w + 0.49}]
    set bottom [list [expr {$y + 0.565}] [expr {$y + 0.935}]]
    set top [list [expr {$y + $l + 1.045}] [expr {$y + $l + 1.415}]]

    # bottom head onto the VBIAS run, on pads large enough for the
    # metal area rules
    set pad [list [expr {$head_x0 - 0.1}] [expr {[lindex $bottom 0] - 0.05}] \
                  [expr {$head_x1 + 0.1}] [expr {[lindex $bottom 1] + 0.05}]]
    stack 2 4 {*}$pad
    rect metal4 [expr {$bias_run - 0.5}] [lindex $pad 1] [lindex $pad 2] [lindex $pad 3]

    # top head up to the IOVDD strap
    lassign [lindex [dict get $tracks IOVDD] 1] s0 s1
    set riser [expr {[lindex $top 1] + 0.8}]
    rect metal2 $head_x0 [lindex $top 0] $head_x1 $riser
    stack 2 3 [expr {$head_x0 - 0.1}] [expr {$riser - 0.5}] [expr {$head_x1 + 0.1}] $riser
    rect metal3 [expr {$head_x0 - 0.1}] [expr {$riser - 0.5}] [expr {$head_x0 + 1.4}] $s1
    strap_stack 3 [list [expr {$head_x0 - 0.1}] 1.5] $s0 $s1

    # guard ring to the IOVSS plate
    set ring_y [expr {$y + $l / 2.0}]
    set ring_x [expr {$x + $w + 1.2 - 0.32}]
    stack 1 3 $ring_x $ring_y [expr {$ring_x + 0.32}] [expr {$ring_y + 0.5}]
    rect metal3 $ring_x $ring_y [expr {$plate_x + 0.5}] [expr {$ring_y + 0.5}]
}
