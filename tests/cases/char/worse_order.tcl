# ======================================================================
# worse_order.tcl        The slower reading of an edge, in either order
# ======================================================================

source [file dirname [info script]]/../../char_case.tcl

foreach pair {{1.2e-9 1.5e-9} {1.5e-9 1.2e-9}} {
    if {[char::worse {*}$pair] != 1.5e-9} {
        fail "worse of $pair gave [char::worse {*}$pair]"
    }
}

# First and last crossing of the middle and upper thresholds swapped
# between two logs; both must give the later crossing.
set corner [typical_corner]
set point [dict create cell bdrv_slice_plain corner $corner slew 50e-12 load 0.5e-12 window 3e-9]

proc log_text {middle_first middle_last high_first high_last} {
    set lines {}
    foreach edge {rise fall} {
        lappend lines "${edge}_input = 1.0e-10"
        foreach pad {padp padn} {
            foreach label {low middle high} {
                set first [expr {$label eq "low" ? 0.9e-9 : $label eq "middle" ? $middle_first : $high_first}]
                set last [expr {$label eq "low" ? 0.9e-9 : $label eq "middle" ? $middle_last : $high_last}]
                lappend lines "${edge}_${pad}_${label}_1 = $first"
                lappend lines "${edge}_${pad}_${label}_last = $last"
            }
        }
        foreach source {vvdd viovdd vd} {
            lappend lines "${edge}_${source}_integral = -1e-12"
            lappend lines "${edge}_${source}_rest = -1e-10"
            lappend lines "${edge}_${source}_end = -1e-10"
        }
    }
    return "[join $lines "\n"]\n"
}

write_file $work/forward.log [log_text 1.1e-9 1.4e-9 1.5e-9 1.9e-9]
write_file $work/backward.log [log_text 1.4e-9 1.1e-9 1.9e-9 1.5e-9]
foreach log {forward backward} {
    set figures [char::figures $point $work/$log.log]
    set delay [dict get $figures rise padp delay]
    set slew [dict get $figures fall padn slew]
    if {abs($delay - 1.3e-9) > 1e-15} {
        fail "$log: delay [format %.4g $delay] s, not the later crossing's 1.3e-9 s"
    }
    if {abs($slew - 1.0e-9) > 1e-15} {
        fail "$log: slew [format %.4g $slew] s, not the longer reading's 1.0e-9 s"
    }
}
pass
