# ======================================================================
# missing_row_netlist.tcl  A drive row whose netlist was never extracted
# ======================================================================

source [file dirname [info script]]/../../char_case.tcl

# Every other netlist in place
set source $repo/build/extracted
file mkdir $work/netlists
foreach cell {bdrv_bias bdrv_slice_typeb} {
    if {![file readable $source/$cell.spice]} {
        fail "$source/$cell.spice is missing (make characterise extracts it)"
    }
    file copy -force $source/$cell.spice $work/netlists/
}

set status [catch {
    exec tclsh $repo/char/characterise.tcl -limits $repo/signoff/bdrv.limits.toml \
        -netlists $work/netlists -lef $repo/lef -work $work/runs -out $work/lib -jobs 1 \
        -cells {bdrv_slice_typeb bdrv_tx_typeb_x2}
} message]
if {!$status} {
    fail "the characteriser ran without the row's netlist"
}
if {![string match "*netlist $work/netlists/bdrv_tx_typeb_x2.spice is missing*" $message]} {
    fail "unexpected message: $message"
}
if {[glob -nocomplain $work/lib/*.lib] ne ""} {
    fail "a Liberty was written all the same"
}
if {[glob -nocomplain $work/runs/*/*/*/run.log] ne ""} {
    fail "ngspice ran all the same"
}
pass
