# ======================================================================
# row_fixture.tcl        Bias cell in the fixture of slices and not rows
# ======================================================================

source [file dirname [info script]]/../../char_case.tcl

set corner [typical_corner]
set ports_of {
    slice {D PADP PADN VBIAS IOVDD IOVSS VDD VSS}
    row   {VSS VDD D PADN PADP IOVSS IOVDD}
    short {D PADP IOVDD IOVSS VDD VSS}
}
dict for {name ports} $ports_of {
    write_file $work/$name.spice ".subckt $name $ports\nR1 D PADP 1\n.ends\n"
}
write_file $work/bias.spice ".subckt bdrv_bias VBIAS IOVDD IOVSS VDD VSS PADP PADN\nR1 VBIAS IOVDD 1\n.ends\n"

proc point {cell bias} {
    return [dict create cell $cell corner [typical_corner] slew 50e-12 load 0.5e-12 window 3e-9 \
        netlist $::work/$cell.spice bias_netlist $bias]
}

# A slice with its bias cell, a row in its own port order without one
set deck [char::deck [point slice $work/bias.spice]]
if {![string match "*\nXDUT    D PADP PADN VBIAS IOVDD IOVSS VDD VSS slice\n*" $deck]
        || ![string match "*\nXBIAS   VBIAS IOVDD IOVSS VDD VSS PADP PADN bdrv_bias\n*" $deck]} {
    fail "the slice's deck lacks its instance or its bias cell"
}
set deck [char::deck [point row ""]]
if {![string match "*\nXDUT    VSS VDD D PADN PADP IOVSS IOVDD row\n*" $deck]} {
    fail "the row's ports are not joined by name"
}
if {[string match "*bdrv_bias*" $deck]} {
    fail "the row's deck holds a bias cell"
}

# Each the other way round, and a cell short of a pad
foreach {label cell bias pattern} [list \
    slice_alone slice "" "*has a VBIAS port and no bias cell*" \
    row_biased  row $work/bias.spice "*has no VBIAS port and a bias cell*" \
    short       short "" "*short has no port PADN*"] {
    set message [error_of {char::deck [point $cell $bias]}]
    if {![string match $pattern $message]} {
        fail "$label: unexpected message: $message"
    }
}
set message [error_of {char::bias_deck [dict create cell row corner $corner netlist $work/row.spice]}]
if {![string match "*row has no port VBIAS*" $message]} {
    fail "VBIAS step of a row: unexpected message: $message"
}
pass
