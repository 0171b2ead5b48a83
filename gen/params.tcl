# ======================================================================
# params.tcl             Slice parameter check before drawing
# ======================================================================

namespace eval bdrv {
    variable grid_nm    5
    variable wf_min     0.15
    variable wf_drawn   {4 16}
    variable l_min      0.45
    variable l_min_pmos 0.4
    variable l_max      1.0
    variable s_min      1.0
    variable s_max      3.0
    variable nf_min     2
    variable styles     {plain island typea typeb}
    variable ballasted  {island typea typeb}

    # drive of one slice, W/L of each device: floor and cap
    variable ratio_p    {20 167}
    variable ratio_n    {12 100}

    # slices in a drive row
    variable row_count  {1 8}
}

# ----------------------------------------------------------------------
# Lengths in integer nanometres
# ----------------------------------------------------------------------

# Lengths are kept as integer nanometres, so the grid and the finger
# multiples are exact. Leading zeros are stripped because expr reads
# 010 as octal.
proc bdrv::to_nm {whole fraction} {
    set whole [string trimleft $whole 0]
    if {$whole eq ""} { set whole 0 }
    set milli [string trimleft [string range "${fraction}000" 0 2] 0]
    if {$milli eq ""} { set milli 0 }
    return [expr {$whole * 1000 + $milli}]
}

proc bdrv::format_um {nm} {
    set whole [expr {$nm / 1000}]
    set milli [format %03d [expr {$nm % 1000}]]
    set milli [string trimright $milli 0]
    if {$milli eq ""} { return $whole }
    return $whole.$milli
}

proc bdrv::parse_length {param text} {
    variable grid_nm

    if {$text eq ""} {
        error "$param: value is missing"
    }
    if {![regexp {^(-?)([0-9]*)(?:\.([0-9]*))?$} $text -> sign whole fraction]
            || "$whole$fraction" eq ""} {
        error "$param: value '$text' is not a plain decimal number of um"
    }

    set nm [bdrv::to_nm $whole $fraction]
    set beyond [string range $fraction 3 end]
    set is_zero [expr {$nm == 0 && [string trim $beyond 0] eq ""}]
    if {$sign eq "-" || $is_zero} {
        error "$param: value $text um is not positive"
    }

    if {[string trim $beyond 0] ne "" || $nm % $grid_nm != 0} {
        error "$param: value $text um is off the [bdrv::format_um $grid_nm] um\
               manufacturing grid"
    }
    return $nm
}

proc bdrv::raw_value {raw key} {
    if {[dict exists $raw $key]} { return [dict get $raw $key] }
    return ""
}

# ----------------------------------------------------------------------
# Parameter check
# ----------------------------------------------------------------------

# Checks a raw parameter set (strings, um) in a fixed order and returns
# the checked set with lengths in um and the finger counts. The first
# rule broken is reported, naming its parameter.
proc bdrv::check_params {raw} {
    variable ballasted

    # presence, number format, sign and grid
    set style [raw_value $raw style]
    if {$style eq ""} {
        error "STYLE: value is missing"
    }
    set text {}
    set nm {}
    foreach {key param} {wp WP wn WN wf WF l L s S} {
        dict set text $key [raw_value $raw $key]
        dict set nm $key [parse_length $param [dict get $text $key]]
    }

    check_style $style
    check_finger_width $nm $text
    check_length $nm $text
    check_multiples $nm $text
    check_ballast $nm $text
    lassign [check_finger_counts $style $nm $text] nf_p nf_n
    check_drive $nm

    return [dict create \
        style     $style \
        wp        [expr {[dict get $nm wp] / 1000.0}] \
        wn        [expr {[dict get $nm wn] / 1000.0}] \
        wf        [expr {[dict get $nm wf] / 1000.0}] \
        l         [expr {[dict get $nm l]  / 1000.0}] \
        l_drawn   [drawn_length [dict get $nm l]] \
        s         [expr {[dict get $nm s]  / 1000.0}] \
        nf_p      $nf_p \
        nf_n      $nf_n \
        ballasted [expr {$style in $ballasted}]]
}

# The kit's MOS generators draw the gate on the 10 nm grid, so a length
# off that grid is drawn rounded up (0.605 um as 0.61 um). Geometry and
# schematic follow the drawn length.
proc bdrv::drawn_length {nm} {
    return [expr {(($nm + 9) / 10) * 10 / 1000.0}]
}

# ----------------------------------------------------------------------
# Rules
# ----------------------------------------------------------------------

proc bdrv::check_style {style} {
    variable styles
    if {$style ni $styles} {
        error "STYLE: unknown style '$style', the known styles are\
               [join $styles {, }]"
    }
}

proc bdrv::check_finger_width {nm text} {
    variable wf_min
    variable wf_drawn
    set wf [dict get $nm wf]
    set shown [dict get $text wf]
    if {$wf < [parse_length WF $wf_min]} {
        error "WF: finger width $shown um is under the kit minimum\
               of $wf_min um"
    }

    # The pre-driver fingers (up to 4 um) share the rows of the output
    # fingers, and the far end of a finger must stay within 20 um of its
    # tie row (LU.a, LU.b).
    lassign $wf_drawn low high
    if {$wf < [parse_length WF $low]} {
        error "WF: finger width $shown um is under the generator's minimum\
               of $low um, the tallest pre-driver finger in the same row"
    }
    if {$wf > [parse_length WF $high]} {
        error "WF: finger width $shown um is over the generator's maximum\
               of $high um, beyond which a finger end lies more than\
               20 um from its tie row"
    }
}

proc bdrv::check_length {nm text} {
    variable l_min
    variable l_min_pmos
    variable l_max
    set l [dict get $nm l]
    set shown [dict get $text l]
    if {$l < [parse_length L $l_min]} {
        error "L: gate length $shown um is under the sg13_hv_nmos minimum\
               of $l_min um. L is shared by MP, MNC and MNS, so the larger\
               of the sg13_hv_nmos ($l_min um) and sg13_hv_pmos\
               ($l_min_pmos um) minimums applies"
    }
    if {$l > [parse_length L $l_max]} {
        error "L: gate length $shown um is over the generator's maximum\
               of $l_max um"
    }
}

proc bdrv::check_multiples {nm text} {
    foreach {key param device} {wp WP "PMOS width" wn WN "NMOS width"} {
        if {[dict get $nm $key] % [dict get $nm wf] != 0} {
            error "$param: $device [dict get $text $key] um is no whole\
                   multiple of the finger width WF [dict get $text wf] um"
        }
    }
}

proc bdrv::check_ballast {nm text} {
    variable s_min
    variable s_max
    set s [dict get $nm s]
    set shown [dict get $text s]
    if {$s < [parse_length S $s_min]} {
        error "S: ballast length $shown um is under the minimum of $s_min um"
    }
    if {$s > [parse_length S $s_max]} {
        error "S: ballast length $shown um is over the generator's maximum\
               of $s_max um"
    }
}

# Returns the finger counts of MP and of MNC and MNS. Ballasted styles
# place their drain islands between finger pairs, so MNC needs an even
# count there.
proc bdrv::check_finger_counts {style nm text} {
    variable nf_min
    variable ballasted
    set nf_p [expr {[dict get $nm wp] / [dict get $nm wf]}]
    set nf_n [expr {[dict get $nm wn] / [dict get $nm wf]}]
    foreach {param key nf device} [list WP wp $nf_p "PMOS width" WN wn $nf_n "NMOS width"] {
        if {$nf < $nf_min} {
            error "$param: $device [dict get $text $key] um gives $nf\
                   fingers of [dict get $text wf] um, under the generator's\
                   minimum of $nf_min fingers per device"
        }
    }
    if {$style in $ballasted && $nf_n % 2 != 0} {
        error "WN: NMOS width [dict get $text wn] um gives $nf_n fingers of\
               [dict get $text wf] um, an odd count. Style $style places its\
               drain islands between finger pairs, so it needs an even count"
    }
    return [list $nf_p $nf_n]
}

# The cap keeps one slice within its DC current rating, and more drive
# is built by tiling slices. The floor keeps a usable swing. W/L is
# compared in integer nanometres as W against ratio times L.
proc bdrv::check_drive {nm} {
    variable ratio_p
    variable ratio_n
    set l [dict get $nm l]
    foreach {param key ratio device} [list WP wp $ratio_p MP WN wn $ratio_n "MNC and MNS"] {
        lassign $ratio low high
        set w [dict get $nm $key]
        set shown [format %.2f [expr {double($w) / $l}]]
        if {$w < $low * $l} {
            error "$param: W/L of $device is $shown, under the drive floor\
                   of $low"
        }
        if {$w > $high * $l} {
            error "$param: W/L of $device is $shown, over the drive cap\
                   of $high"
        }
    }
}

# ----------------------------------------------------------------------
# Drive row
# ----------------------------------------------------------------------

# Returns the number of slices of a drive row. The count names the cell
# (bdrv_tx_typeb_x2), so it must be written plainly, without a sign or a
# leading zero. The ripple row is specified with 8 slices on one bias
# cell, which sets the largest row.
proc bdrv::check_row_count {text} {
    variable row_count
    lassign $row_count low high
    if {$text eq ""} {
        error "N: value is missing"
    }
    if {![regexp {^(0|[1-9][0-9]*)$} $text]} {
        error "N: value '$text' is not a whole number of slices written\
               without sign or leading zero"
    }
    if {[string length $text] > 2 || $text > $high} {
        error "N: $text slices is over the row maximum of $high, the\
               slices that one bias cell is specified for"
    }
    if {$text < $low} {
        error "N: $text slices is under the row minimum of $low"
    }
    return $text
}
