# ======================================================================
# params_unit.tcl        Unit tests of bdrv::check_params
# ======================================================================

set repo [file dirname [file dirname [file normalize [info script]]]]
source [file join $repo gen params.tcl]

set defaults {style plain wp 100 wn 60 wf 10 l 0.6 s 1.75}

proc report {name ok reason} {
    if {$ok} {
        puts "PASS unit/$name"
    } else {
        puts "FAIL unit/$name: $reason"
    }
}

# Expect acceptance and the listed keys of the result.
proc accepts {name changes expected} {
    set raw [dict merge $::defaults $changes]
    if {[catch {bdrv::check_params $raw} result]} {
        report $name 0 "refused: $result"
        return
    }
    foreach {key value} $expected {
        if {![dict exists $result $key]} {
            report $name 0 "no key $key in result"
            return
        }
        set got [dict get $result $key]
        if {[string is double -strict $value] ? $got != $value : $got ne $value} {
            report $name 0 "$key is $got, expected $value"
            return
        }
    }
    report $name 1 ""
}

# Expect refusal with a message that starts with the parameter.
proc refuses {name changes param {fragment ""} {absent ""}} {
    set raw [dict remove [dict merge $::defaults $changes] {*}$absent]
    if {![catch {bdrv::check_params $raw} result]} {
        report $name 0 "accepted, expected a refusal naming $param"
        return
    }
    if {![string match "$param: *" $result]} {
        report $name 0 "message does not start with '$param:': $result"
        return
    }
    if {$fragment ne "" && [string first $fragment $result] < 0} {
        report $name 0 "message lacks '$fragment': $result"
        return
    }
    report $name 1 ""
}

# ----------------------------------------------------------------------
# Accepted sets
# ----------------------------------------------------------------------

accepts defaults {} \
    {style plain wp 100 wn 60 wf 10 l 0.6 s 1.75 nf_p 10 nf_n 6 ballasted 0}
accepts island_ballasted    {style island} {ballasted 1 nf_n 6}
accepts grid_multiple_24    {wp 98.4 wn 8.2 wf 4.1} {nf_p 24 nf_n 2}
accepts grid_multiple_float {wp 12.3 wn 8.2 wf 4.1} {nf_p 3 nf_n 2}
accepts leading_zero        {wp 0100} {wp 100 nf_p 10}
accepts trailing_zeros      {wp 100.0000} {wp 100}
accepts wf_at_drawn_min     {wf 4} {nf_p 25 nf_n 15}
accepts wf_at_drawn_max     {wp 96 wn 48 wf 16} {nf_p 6 nf_n 3}
accepts l_at_min            {wp 75 wn 45 wf 15 l 0.45} {l 0.45}
accepts s_at_min            {style island s 1.0} {s 1}
accepts odd_wn_plain        {wn 50} {nf_n 5}
accepts odd_wp_island       {style island wp 90} {nf_p 9 nf_n 6}
accepts typea_ballasted     {style typea}  {ballasted 1}
accepts typeb_ballasted     {style typeb}  {ballasted 1}
accepts l_at_max            {l 1.0} {l 1}
accepts s_at_max            {style island s 3.0} {s 3}
accepts nf_p_at_min         {wp 20 wn 20 wf 10 l 0.45} {nf_p 2}
accepts nf_n_at_min         {style island wn 20 wf 10} {nf_n 2}
accepts mp_at_cap           {wp 100.2 wn 40.08 wf 10.02 l 0.6} {nf_p 10}
accepts mn_at_cap           {wp 90 wn 60 l 0.6} {nf_n 6}
accepts mp_at_floor         {wp 20 wn 20 wf 10 l 1.0} {nf_p 2}
accepts mn_at_floor         {wp 24 wn 12 wf 6 l 1.0} {nf_n 2}

# ----------------------------------------------------------------------
# Refused sets
# ----------------------------------------------------------------------

refuses grid_no_multiple    {wp 100 wf 4.5}     WP "no whole multiple"
refuses wp_no_multiple      {wp 100.005}        WP "no whole multiple"
refuses wn_no_multiple      {wn 65}             WN "no whole multiple"
refuses wf_under_min        {wf 0.145}          WF "0.15 um"
refuses wf_at_kit_min       {wf 0.15}           WF "generator's minimum"
refuses wf_under_drawn      {wf 3.995}          WF "generator's minimum"
refuses wf_over_drawn       {wf 16.005}         WF "maximum"
refuses l_under_min         {l 0.445}           L  "sg13_hv_nmos"
refuses s_under_min_plain   {s 0.995}           S  "1.0 um"
refuses odd_wn_island       {style island wn 70} WN "odd"
refuses odd_wn_typea        {style typea wn 70} WN "odd"
refuses odd_wn_typeb        {style typeb wn 70} WN "odd"
refuses l_over_max          {l 1.005}           L  "1.0 um"
refuses s_over_max          {style island s 3.005} S "3.0 um"
refuses nf_p_under_min      {wp 10 wn 20 wf 10 l 0.45} WP "minimum of 2"
refuses nf_n_under_min      {wn 10}             WN "minimum of 2"
refuses nf_n_under_min_island {style island wn 10} WN "minimum of 2"
refuses mp_over_cap         {wp 100.2 wn 40.08 wf 10.02 l 0.595} WP "cap of 167"
refuses mn_over_cap         {wp 90 wn 60 l 0.595} WN "cap of 100"
refuses mp_under_floor      {wp 19.99 wn 19.99 wf 9.995 l 1.0} WP "floor of 20"
refuses mn_under_floor      {wp 23.98 wn 11.99 wf 5.995 l 1.0} WN "floor of 12"
refuses style_unknown       {style plainx}      STYLE "plainx"
refuses style_case          {style Plain}       STYLE
refuses style_missing       {style ""}          STYLE "missing"
refuses wp_missing          {wp ""}             WP "missing"
refuses key_absent          {}                  S  "missing" s
refuses exponent            {wp 1e2}            WP "plain decimal"
refuses exponent_junk       {wf 1e1x}           WF "plain decimal"
refuses unit_suffix         {wn 10um}           WN "plain decimal"
refuses dash                {l -}               L  "plain decimal"
refuses nan                 {l nan}             L  "plain decimal"
refuses inf                 {s inf}             S  "plain decimal"
refuses hex                 {wp 0x64}           WP "plain decimal"
refuses blank_padding       {wp " 100"}         WP "plain decimal"
refuses negative            {wp -100}           WP "not positive"
refuses zero                {wn 0}              WN "not positive"
refuses zero_decimal        {wf 0.000}          WF "not positive"
refuses off_grid            {wf 10.001}         WF "grid"
refuses off_grid_deep       {wf 10.0001}        WF "grid"

# first failure in the order of checking
refuses order_number_before_style {style plainx wp 10um} WP
refuses order_style_before_wf     {style plainx wf 0.145} STYLE
refuses order_wf_before_l         {wf 0.145 l 0.1}       WF
refuses order_multiple_before_s   {wp 95 s 0.5}          WP
refuses order_s_before_odd        {style island wn 70 s 0.5} S
