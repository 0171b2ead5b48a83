# ======================================================================
# row_liberty.tcl        Liberty and model of a drive row, one grid point
# ======================================================================

source [file dirname [info script]]/../../char_case.tcl

set cell bdrv_tx_typeb_x2
require_row $cell

# One point at tt, the row's own bias cell in place of the fixture's
set status [catch {
    exec tclsh $repo/char/characterise.tcl -limits $repo/signoff/bdrv.limits.toml \
        -netlists $repo/build/extracted -lef $repo/build/lef -work $work/runs -out $work/lib \
        -jobs 1 -cells $cell -corners tt -slews 50e-12 -loads 0.5e-12
} message]
if {$status} {
    fail "characterisation: $message"
}
set deck [read_text $work/runs/$cell/tt/slew0_load0/deck.sp]
if {[string match "*bdrv_bias*" $deck]} {
    fail "the row's deck holds a second bias cell"
}
if {[file exists $work/runs/$cell/tt/vbias]} {
    fail "the row was given a VBIAS step"
}

set library [read_text $work/lib/bdrv_tt_1p2V_3p3V_27C.lib]
set start [string first "cell ($cell)" $library]
if {$start < 0} {
    fail "the Liberty has no cell $cell"
}
set end [string first "\n  \}\n" $library $start]
set text [string range $library $start $end]

foreach {pattern what} {
    {dont_use : true;}      "dont_use"
    {pad_cell : true;}      "pad_cell"
    {pin (D) }              "pin D"
} {
    if {[string first $pattern $text] < 0} {
        fail "$cell has no $what"
    }
}
if {[string first "pin (VBIAS)" $text] >= 0} {
    fail "$cell has a VBIAS pin"
}

# Arcs: PADP follows D and PADN its complement, every table positive
foreach {pad function sense} {PADP D positive_unate PADN !D negative_unate} {
    if {![regexp [format {pin \(%s\) \{(.*?)internal_power} $pad] $text -> pin_text]} {
        fail "$cell has no pin $pad with an arc"
    }
    foreach pattern [list "function : \"$function\";" "related_pin : \"D\";" "timing_sense : $sense;"] {
        if {[string first $pattern $pin_text] < 0} {
            fail "$pad lacks $pattern"
        }
    }
    foreach table {cell_rise rise_transition cell_fall fall_transition} {
        if {![regexp [format {%s \(delay_template\) \{.*?values \( \\\s*"([-+0-9.eE]+)[",]} $table] $pin_text -> value]} {
            fail "$pad has no $table"
        }
        if {![string is double -strict $value] || $value <= 0 || $value > 5} {
            fail "$pad $table is $value ns"
        }
    }
}

# Its model has no VBIAS port
if {[catch {exec tclsh $repo/char/verilog.tcl $work/lib/bdrv_tt_1p2V_3p3V_27C.lib $work/verilog $cell} message]} {
    fail "model: $message"
}
set model [read_text $work/verilog/$cell.v]
if {![string match "*module $cell (D, PADP, PADN, IOVDD, IOVSS, VDD, VSS);*" $model]} {
    fail "the model's ports are not those of the row"
}
if {![regexp {\(D => PADP\) = \(([0-9.]+), ([0-9.]+)\);} $model]} {
    fail "the model has no delay from D to PADP"
}
pass
