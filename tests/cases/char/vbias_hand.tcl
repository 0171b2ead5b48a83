# ======================================================================
# vbias_hand.tcl         VBIAS capacitance of typeb against a hand figure
# ======================================================================

source [file dirname [info script]]/../../char_case.tcl

# Gate area on VBIAS per slice: 400 um2 of decoupling in each half, and
# the cascode MNC of 60 um by 0.6 um in each half. The kit's thick-oxide
# gate gives about 227 um2 per pF at 3.3 V, so 3.84 pF; the Metal4 rail
# and the band's wiring add a little.
set gate_area [expr {2 * 400.0 + 2 * 60 * 0.6}]
set hand      [expr {$gate_area / 227.0 * 1e-12}]
set tolerance 0.10

set source $repo/build/extracted/bdrv_slice_typeb.spice
if {![file readable $source]} {
    fail "$source is missing (make characterise extracts it)"
}
set corner [typical_corner]
file mkdir $work/run
set netlist [char::solvable $source $work/bdrv_slice_typeb.spice]
char::spiceinit $work/run
write_file $work/run/deck.sp [char::bias_deck [dict create cell bdrv_slice_typeb corner $corner \
    netlist $netlist]]
set status [lindex [char::run_all [list $work/run] 1 120] 1]
if {$status != 0} {
    fail "ngspice exited $status"
}
if {[catch {char::bias_capacitance $work/run/run.log} capacitance]} {
    fail $capacitance
}
set error [expr {$capacitance / $hand - 1}]
if {abs($error) > $tolerance} {
    fail [format "VBIAS %.3f pF against %.3f pF from the hand calculation (%+.1f percent)" \
        [expr {$capacitance * 1e12}] [expr {$hand * 1e12}] [expr {100 * $error}]]
}
pass
