# ======================================================================
# row_two_slews.tcl      A drive row takes the ends of a three-slew grid
# ======================================================================

source [file dirname [info script]]/../../char_case.tcl

set cell bdrv_tx_typeb_x2
require_row $cell

# Three slews at one load: the row runs two of them
set status [catch {
    exec tclsh $repo/char/characterise.tcl -limits $repo/signoff/bdrv.limits.toml \
        -netlists $repo/build/extracted -lef $repo/build/lef -work $work/runs -out $work/lib \
        -jobs 2 -cells $cell -corners tt -slews {50e-12 400e-12 1.2e-9} -loads 0.5e-12
} message]
if {$status} {
    fail "characterisation: $message"
}
set runs [lsort [glob -nocomplain -tails -directory $work/runs/$cell/tt slew*]]
if {$runs ne {slew0_load0 slew1_load0}} {
    fail "the row ran '$runs', expected slew0_load0 and slew1_load0"
}

set library [read_text $work/lib/bdrv_tt_1p2V_3p3V_27C.lib]
set start [string first "cell ($cell)" $library]
if {$start < 0} {
    fail "the Liberty has no cell $cell"
}
set text [string range $library $start end]
if {![regexp {cell_rise \(delay_template\) \{\s*index_1 \("([^"]*)"\);} $text -> index]} {
    fail "$cell has no cell_rise table with its own index_1"
}
if {$index ne "0.05, 1.2"} {
    fail "$cell index_1 is '$index', expected '0.05, 1.2'"
}
pass
