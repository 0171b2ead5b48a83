# ======================================================================
# unparsable_output.tcl  Output that is no number, or no output at all
# ======================================================================

source [file dirname [info script]]/../../char_case.tcl

# A value cut off mid-number
write_file $work/cut.log "rise_input          =  1.312500e-10
rise_padp_middle_1  =  1.17334#e-09
"
set values [char::read_log $work/cut.log]
set message [error_of {char::value $values rise_padp_middle_1 $work/cut.log}]
if {![string match "*rise_padp_middle_1 is unparsable*" $message]} {
    fail "cut value: unexpected message: $message"
}

# A run that printed nothing but its banner
write_file $work/empty.log "******\n** ngspice-45 : Circuit level simulation program\n"
set message [error_of {char::read_log $work/empty.log}]
if {![string match "*no result in the ngspice output*" $message]} {
    fail "empty output: unexpected message: $message"
}

# A figure that the log does not hold
set message [error_of {char::value $values rise_padn_middle_1 $work/cut.log}]
if {![string match "*has no rise_padn_middle_1*" $message]} {
    fail "absent value: unexpected message: $message"
}
pass
