# ======================================================================
# missing_netlist.tcl    Characterisation with no extracted netlists
# ======================================================================

source [file dirname [info script]]/../../char_case.tcl

file mkdir $work/netlists
set status [catch {
    exec tclsh $repo/char/characterise.tcl -limits $repo/signoff/bdrv.limits.toml \
        -netlists $work/netlists -lef $repo/lef -work $work/runs -out $work/lib -jobs 1
} message]
if {!$status} {
    fail "the characteriser ran without netlists"
}
if {![string match "*netlist $work/netlists/bdrv_bias.spice is missing*" $message]} {
    fail "unexpected message: $message"
}
if {[glob -nocomplain $work/lib/*.lib] ne ""} {
    fail "a Liberty was written all the same"
}
pass
