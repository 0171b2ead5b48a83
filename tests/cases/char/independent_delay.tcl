# ======================================================================
# independent_delay.tcl  One delay point against a deck of the test's own
# ======================================================================

source [file dirname [info script]]/../../char_case.tcl

# Rise and fall of PADP differ by 17 percent at this point (tt, 10 pF),
# so 3 percent catches a swapped edge as well as a factor of 2.
set tolerance 0.03
set slew      50e-12
set load      10e-12
set netlists  $repo/build/extracted

foreach cell {bdrv_slice_plain bdrv_bias} {
    if {![file readable $netlists/$cell.spice]} {
        fail "$netlists/$cell.spice is missing (make characterise extracts it)"
    }
}

# The characteriser's point
set corner [typical_corner]
file mkdir $work/netlists
set point [dict create cell bdrv_slice_plain corner $corner slew $slew load $load window 10e-9 \
    netlist [char::solvable $netlists/bdrv_slice_plain.spice $work/netlists/bdrv_slice_plain.spice] \
    bias_netlist [char::solvable $netlists/bdrv_bias.spice $work/netlists/bdrv_bias.spice]]
file mkdir $work/char
char::spiceinit $work/char
write_file $work/char/deck.sp [char::deck $point]

# Own deck: the kit's tt models written out, a pulse on D and trig/targ
set models /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models
if {[info exists env(PDK_ROOT)]} {
    set models $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
}
file mkdir $work/own
char::spiceinit $work/own
write_file $work/own/deck.sp "* own delay deck of bdrv_slice_plain
.lib $models/cornerMOSlv.lib mos_tt
.lib $models/cornerMOShv.lib mos_tt
.lib $models/cornerRES.lib res_typ
.lib $models/cornerCAP.lib cap_typ
.temp 27
.option num_threads=1
.include $netlists/bdrv_slice_plain.spice
.include $netlists/bdrv_bias.spice
VDD1   VDD   0  1.2
VSS1   VSS   0  0
VIO1   IOVDD 0  3.3
VIOS1  IOVSS 0  0
VIN    D     0  pulse(0 1.2 0.5n 62.5p 62.5p 20n 40n)
X1     D PADP PADN VBIAS IOVDD IOVSS VDD VSS bdrv_slice_plain
X2     VBIAS IOVDD IOVSS VDD VSS PADP PADN bdrv_bias
C1     PADP  0  10p
C2     PADN  0  10p
.control
tran 10p 10n 0 50p
meas tran own_delay trig v(d) val=0.6 rise=1 targ v(padp) val=1.65 rise=1
quit
.endc
.end
"

set statuses [char::run_all [list $work/char $work/own] 2 240]
foreach {folder status} $statuses {
    if {$status != 0} {
        fail "ngspice exited $status in $folder"
    }
}
if {[catch {
    set figures [char::figures $point $work/char/run.log]
    set own [char::value [char::read_log $work/own/run.log] own_delay $work/own/run.log]
} message]} {
    fail $message
}

set delay [dict get $figures rise padp delay]
set error [expr {$delay / $own - 1}]
if {abs($error) > $tolerance} {
    fail [format "characteriser %.4g ns, own deck %.4g ns (%+.1f percent)" \
        [expr {$delay * 1e9}] [expr {$own * 1e9}] [expr {100 * $error}]]
}
pass
