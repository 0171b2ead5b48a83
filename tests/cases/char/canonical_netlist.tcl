# ======================================================================
# canonical_netlist.tcl  Two labellings of one circuit give one copy
# ======================================================================

source [file dirname [info script]]/../../char_case.tcl

set source $repo/build/extracted/bdrv_slice_typeb.spice
if {![file readable $source]} {
    fail "$source is missing (make characterise extracts it)"
}
set text [read_text $source]

# Relabelled and shuffled twice over
write_file $work/first.spice [relabelled $text 3]
write_file $work/second.spice [relabelled $text 5]
if {[catch {
    foreach name {extracted first second} path [list $source $work/first.spice $work/second.spice] {
        char::solvable $path $work/$name.copy
        set copy($name) [read_text $work/$name.copy]
    }
} message]} {
    fail $message
}
foreach name {first second} {
    if {$copy($name) ne $copy(extracted)} {
        fail "the $name relabelling gives another copy"
    }
}

# The copy keeps every element, the ports and the raised resistors
set elements [llength [regexp -all -line -inline {^[RCX]\S*\s} $text]]
set kept [llength [regexp -all -line -inline {^[RCX]\S*\s} $copy(extracted)]]
if {$kept != $elements} {
    fail "$elements elements in the netlist, $kept in the copy"
}
if {![regexp -line {^\.subckt bdrv_slice_typeb D PADP PADN VBIAS IOVDD IOVSS VDD VSS$} $copy(extracted)]} {
    fail "the copy lost the port order"
}
foreach {-> ohms} [regexp -all -line -inline {^R\S*\s+\S+\s+\S+\s+(\S+)} $copy(extracted)] {
    if {$ohms < 0.05} {
        fail "a resistor of $ohms ohm was not raised"
    }
}

# A small written circuit, in two labellings: a resistor under the
# floor, and two nodes that only the tie-break sets apart (x and y)
write_file $work/small_1.spice "* small
.subckt small A B
R1 A z 0.01
R2 z y 10
R3 z x 10
R4 x y 10
C1 x B 1f
C2 y B 1f
.ends
"
write_file $work/small_2.spice "* small
.subckt small A B
C9 B x 1f
R7 x y 10
R5 y z 10
C8 y B 1f
R6 z x 10
R4 z A 0.01
.ends
"
set expected "* small, canonical copy of an extracted netlist
.subckt small A B
R1 A n2 0.05
R2 n1 n2 10
R3 n1 n3 10
R4 n2 n3 10
C1 B n1 1f
C2 B n3 1f
.ends small
"
foreach label {small_1 small_2} {
    char::solvable $work/$label.spice $work/$label.copy
    set small [read_text $work/$label.copy]
    if {$small ne $expected} {
        fail "$label copied as:\n$small"
    }
}

# Netlists that cannot be copied faithfully
foreach {label text pattern} {
    kind        "* k\n.subckt k A\nL1 A 0 1n\n.ends\n"                      "*element of an unknown kind*"
    two         "* t\n.subckt a A\nR1 A b 1\n.ends\n.subckt b A\nR1 A c 1\n.ends\n" "*more than one subcircuit*"
    unended     "* u\n.subckt u A\nR1 A b 1\n"                               "*no complete subcircuit*"
    short       "* s\n.subckt s A\nR1 A\n.ends\n"                            "*unreadable element*"
    empty       "* e\n.subckt e A\n.ends\n"                                  "*holds no element*"
} {
    write_file $work/$label.spice $text
    set message [error_of {char::solvable $work/$label.spice $work/$label.copy}]
    if {![string match $pattern $message]} {
        fail "$label: unexpected message: $message"
    }
}
pass
