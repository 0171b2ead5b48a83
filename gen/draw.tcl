# ======================================================================
# draw.tcl               Painting, vias and ports in Magic
# ======================================================================

namespace eval bdrv {
    # manufacturing grid, um
    variable grid 0.005

    # via stacks: metal below, cut, metal above
    variable vias {
        1 {metal1 via1 metal2}
        2 {metal2 via2 metal3}
        3 {metal3 via3 metal4}
        4 {metal4 via4 metal5}
        5 {metal5 via5 metal6}
    }
}

# ----------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------

proc bdrv::snap {value} {
    variable grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

# ----------------------------------------------------------------------
# Rectangles
# ----------------------------------------------------------------------

proc bdrv::rect {layer x0 y0 x1 y1} {
    set xa [snap [expr {min($x0, $x1)}]]
    set xb [snap [expr {max($x0, $x1)}]]
    set ya [snap [expr {min($y0, $y1)}]]
    set yb [snap [expr {max($y0, $y1)}]]
    box values $xa $ya $xb $yb
    paint $layer
}

# Rectangle centred on (x, y)
proc bdrv::crect {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# ----------------------------------------------------------------------
# Vias
# ----------------------------------------------------------------------

# Via stack between two metal levels over one rectangle. Each cut level
# gets its own metal pads; the pad is the rectangle itself, which must
# be at least 0.4 um on a side to hold a cut with its enclosures.
proc bdrv::stack {from to x0 y0 x1 y1} {
    variable vias
    for {set level $from} {$level < $to} {incr level} {
        lassign [dict get $vias $level] below cut above
        rect $below $x0 $y0 $x1 $y1
        rect $above $x0 $y0 $x1 $y1
        set inset 0.05
        rect $cut [expr {min($x0, $x1) + $inset}] [expr {min($y0, $y1) + $inset}] \
            [expr {max($x0, $x1) - $inset}] [expr {max($y0, $y1) - $inset}]
    }
}

proc bdrv::cstack {from to x y width height} {
    stack $from $to [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# ----------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------

# A port labels the whole rectangle. `port make` finds its label under
# the box, which must touch no other label, so an optional spot (x y)
# inside the rectangle can be given where only this label lies.
proc bdrv::pin {name layer x0 y0 x1 y1 class use {spot {}}} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    if {$spot ne ""} {
        lassign $spot x y
        box values [snap $x] [snap $y] [snap [expr {$x + 0.1}]] [snap [expr {$y + 0.1}]]
    }
    # Magic's port command fails without a message when it is called
    # from inside a namespace, so it runs at global level
    uplevel #0 [list port make]
    uplevel #0 [list port class $class]
    uplevel #0 [list port use $use]
}
