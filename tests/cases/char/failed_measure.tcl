# ======================================================================
# failed_measure.tcl     A measure that ngspice cannot meet stops the run
# ======================================================================

source [file dirname [info script]]/../../char_case.tcl

# An RC step that never reaches the pad threshold of 2 V
set folder $work/run
file mkdir $folder
char::spiceinit $folder
write_file $folder/deck.sp "* failed measure
VD     d    0  pwl(0 0 1n 0 1.1n 1.2)
R1     d    padp  1k
C1     padp 0     1p
.control
tran 10p 10n
meas tran rise_input when v(d)=0.6 rise=1
meas tran rise_padp_middle_1 when v(padp)=2 rise=1
quit
.endc
.end
"

set statuses [char::run_all [list $folder] 1 60]
if {[lindex $statuses 1] != 0} {
    fail "ngspice exited [lindex $statuses 1]"
}
set message [error_of {char::read_log $folder/run.log}]
if {![string match "*measure rise_padp_middle_1 failed*" $message]} {
    fail "unexpected message: $message"
}
pass
