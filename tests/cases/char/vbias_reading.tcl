# ======================================================================
# vbias_reading.tcl      VBIAS capacitance from the step's charge
# ======================================================================

source [file dirname [info script]]/../../char_case.tcl

# Step of 0.1 V held for 10.1 ns; a settled leakage of 1 uA takes
# 10.1 fC of the integral.
proc step_log {low_integral high_integral} {
    return "low_vvbias_integral = $low_integral
low_vvbias_end = 1e-6
high_vvbias_integral = $high_integral
high_vvbias_end = 1e-6
"
}

# Unequal states in both orders give the larger
foreach {low high} {4.101e-13 3.101e-13 3.101e-13 4.101e-13} {
    write_file $work/step.log [step_log $low $high]
    set capacitance [char::bias_capacitance $work/step.log]
    if {abs($capacitance - 4.0e-12) > 1e-18} {
        fail "states $low and $high gave [format %.4g $capacitance] F, not 4 pF"
    }
}

# Charge just past the leakage passes, and the leakage alone fails
write_file $work/step.log [step_log 1.0101e-14 1.0101e-14]
set capacitance [char::bias_capacitance $work/step.log]
if {abs($capacitance - 1e-17) > 1e-20} {
    fail "a charge of 1 aC beyond the leakage gave [format %.4g $capacitance] F"
}
write_file $work/step.log [step_log 1.0101e-14 1.01e-14]
set message [error_of {char::bias_capacitance $work/step.log}]
if {![string match "*VBIAS gave up no charge with D high*" $message]} {
    fail "leakage alone: unexpected message: $message"
}

# A missing state and a garbled figure
write_file $work/step.log "low_vvbias_integral = 4.101e-13\nlow_vvbias_end = 1e-6\n"
set message [error_of {char::bias_capacitance $work/step.log}]
if {![string match "*has no high_vvbias_integral*" $message]} {
    fail "missing state: unexpected message: $message"
}
write_file $work/step.log [step_log 4.1x01e-13 4.101e-13]
set message [error_of {char::bias_capacitance $work/step.log}]
if {![string match "*low_vvbias_integral is unparsable*" $message]} {
    fail "garbled figure: unexpected message: $message"
}
set message [error_of {char::bias_capacitance $work/absent.log}]
if {![string match "*ngspice wrote no log*" $message]} {
    fail "no log: unexpected message: $message"
}
pass
