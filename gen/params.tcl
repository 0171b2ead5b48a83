# ======================================================================
# params.tcl             Slice parameter check before drawing
# ======================================================================

namespace eval bdrv {
    variable grid_nm    5
    variable wf_min     0.15
    variable wf_drawn   {4 16}
    variable l_min      0.45
    variable l_min_pmos 0.4
    variable s_min      1.0
    variable styles     {plain island typea typeb}
    variable ballasted  {island typea typeb}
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

proc bdrv::check_params {raw} {
    variable wf_min
    variable wf_drawn
    variable l_min
    variable l_min_pmos
    variable s_min
    variable styles
    variable ballasted

    # presence, number format, sign and grid
    set style [bdrv::raw_value $raw style]
    if {$style eq ""} {
        error "STYLE: value is missing"
    }
    foreach {key param} {wp WP wn WN wf WF l L s S} {
        set text($key) [bdrv::raw_value $raw $key]
        set nm($key)   [bdrv::parse_length $param $text($key)]
    }

    # style
    if {$style ni $styles} {
        error "STYLE: unknown style '$style', the known styles are\
               [join $styles {, }]"
    }

    # kit minimums
    if {$nm(wf) < [bdrv::parse_length WF $wf_min]} {
        error "WF: finger width $text(wf) um is under the kit minimum\
               of $wf_min um"
    }
    # The pre-driver fingers (up to 4 um) share the rows of the output
    # fingers, and the far end of a finger must stay within 20 um of its
    # tie row (LU.a, LU.b).
    lassign $wf_drawn wf_low wf_high
    if {$nm(wf) < [bdrv::parse_length WF $wf_low]} {
        error "WF: finger width $text(wf) um is under the generator's minimum\
               of $wf_low um, the tallest pre-driver finger in the same row"
    }
    if {$nm(wf) > [bdrv::parse_length WF $wf_high]} {
        error "WF: finger width $text(wf) um is over the generator's maximum\
               of $wf_high um, beyond which a finger end lies more than\
               20 um from its tie row"
    }
    if {$nm(l) < [bdrv::parse_length L $l_min]} {
        error "L: gate length $text(l) um is under the sg13_hv_nmos minimum\
               of $l_min um. L is shared by MP, MNC and MNS, so the larger\
               of the sg13_hv_nmos ($l_min um) and sg13_hv_pmos\
               ($l_min_pmos um) minimums applies"
    }

    # whole fingers
    foreach {key param device} {wp WP "PMOS width" wn WN "NMOS width"} {
        if {$nm($key) % $nm(wf) != 0} {
            error "$param: $device $text($key) um is no whole multiple\
                   of the finger width WF $text(wf) um"
        }
    }

    # ballast length
    if {$nm(s) < [bdrv::parse_length S $s_min]} {
        error "S: ballast length $text(s) um is under the minimum of $s_min um"
    }

    # finger pairs of the drain islands
    set nf_p [expr {$nm(wp) / $nm(wf)}]
    set nf_n [expr {$nm(wn) / $nm(wf)}]
    set is_ballasted [expr {$style in $ballasted}]
    if {$is_ballasted && $nf_n % 2 != 0} {
        error "WN: NMOS width $text(wn) um gives $nf_n fingers of $text(wf) um,\
               an odd count. Style $style places its drain islands between\
               finger pairs, so it needs an even count"
    }

    return [dict create \
        style     $style \
        wp        [expr {$nm(wp) / 1000.0}] \
        wn        [expr {$nm(wn) / 1000.0}] \
        wf        [expr {$nm(wf) / 1000.0}] \
        l         [expr {$nm(l)  / 1000.0}] \
        s         [expr {$nm(s)  / 1000.0}] \
        nf_p      $nf_p \
        nf_n      $nf_n \
        ballasted $is_ballasted]
}
