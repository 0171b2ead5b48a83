# ======================================================================
# spice.tcl              ngspice decks, runs and results of the characteriser
# ======================================================================

namespace eval char {
    variable kit_root    [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    variable osdi_files  {mosvar.osdi psp103.osdi psp103_nqs.osdi r3_cmc.osdi}
    variable options     "klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"
    variable tstep       20e-12
    variable tmax        50e-12
    variable lead        100e-12
    variable least_ohms  0.05
}

# ----------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------

# Every [[corner]] of a limits file as a dict of its keys. Only the flat
# keys and the inline params table are read, which is all that the
# corner entries hold.
proc char::read_corners {path} {
    if {![file readable $path]} {
        error "limits file $path is missing"
    }
    set handle [open $path]
    set lines [split [read $handle] "\n"]
    close $handle

    set corners {}
    set current {}
    foreach line $lines {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {[dict size $current]} {
                lappend corners $current
            }
            set current [expr {$line eq {[[corner]]} ? [dict create] : {}}]
            set inside [expr {$line eq {[[corner]]}}]
            continue
        }
        if {![info exists inside] || !$inside || $line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            error "$path: unreadable corner line: $line"
        }
        switch -- $key {
            params {
                foreach {-> name number} [regexp -all -inline {(\w+)\s*=\s*([-+0-9.eE]+)} $value] {
                    dict set current param_$name $number
                }
            }
            lib {
                if {![regexp {"([^"]+)"} $value -> file]} {
                    error "$path: unreadable lib of a corner: $value"
                }
                dict set current lib $file
            }
            default {
                dict set current $key [string trim $value {"}]
            }
        }
    }
    if {[dict size $current]} {
        lappend corners $current
    }

    foreach corner $corners {
        foreach key {name process vdd temp param_iovdd lib} {
            if {![dict exists $corner $key]} {
                error "$path: a corner has no $key"
            }
        }
    }
    return $corners
}

# Model, temperature and supply lines, as signoff's own run decks have
# them for the same corner
proc char::header {corner} {
    variable kit_root
    set models $kit_root/ihp-sg13g2/libs.tech/ngspice/models
    set process [dict get $corner process]
    set res [expr {[dict exists $corner res] ? [dict get $corner res] : "typ"}]
    set cap [expr {[dict exists $corner cap] ? [dict get $corner cap] : "typ"}]
    set hbt [expr {[dict exists $corner hbt] ? [dict get $corner hbt] : "typ"}]

    set lines {}
    lappend lines ".lib $models/cornerMOSlv.lib mos_$process"
    lappend lines ".lib $models/cornerMOShv.lib mos_$process"
    lappend lines ".lib $models/cornerRES.lib res_$res"
    lappend lines ".lib $models/cornerCAP.lib cap_$cap"
    lappend lines ".lib $models/cornerHBT.lib hbt_$hbt"
    lappend lines ".lib $models/cornerDIO.lib dio_$process"
    lappend lines ".include $models/sg13g2_bondpad.lib"
    lappend lines ".option seed=1 num_threads=1"
    lappend lines ".temp [dict get $corner temp]"
    lappend lines ".param vdd=[dict get $corner vdd]"
    lappend lines ".param iovdd=[dict get $corner param_iovdd]"
    return [join $lines "\n"]
}

# ----------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------

# Copy of an extracted netlist with every resistor under least_ohms
# raised to it. Magic's micro-ohm pieces stall ngspice, and signoff
# raises them the same way before it simulates the cell again.
proc char::solvable {source target} {
    variable least_ohms
    if {![file readable $source]} {
        error "netlist $source is missing"
    }
    set handle [open $source]
    set text [read $handle]
    close $handle

    set out {}
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^(r\S*\s+\S+\s+\S+\s+)([-+0-9.eE]+)(.*)$} $line -> head ohms tail]
                && $ohms < $least_ohms} {
            set line "$head$least_ohms$tail"
        }
        lappend out $line
    }
    set handle [open $target w]
    puts -nonewline $handle [join $out "\n"]
    close $handle
    return $target
}

# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

# Ramp of D for a 10 to 90 percent slew, its 50 percent point at time
proc char::ramp {time slew from to} {
    set length [expr {$slew / 0.8}]
    set start [expr {$time - $length / 2}]
    set end [expr {$time + $length / 2}]
    return [format "0 %s %.6e %s %.6e %s" $from $start $from $end $to]
}

# One point of the grid: a transient from rest for each edge of D, both
# pads under the same load
proc char::deck {point} {
    variable options
    variable tstep
    variable tmax
    variable lead
    dict with point {}

    set vdd_volts [dict get $corner vdd]
    set io_volts [dict get $corner param_iovdd]
    set middle [expr {$lead + $slew / 1.6}]
    set stop [expr {$middle + $window}]
    set half_vdd [expr {$vdd_volts / 2}]

    set lines {}
    lappend lines "* $cell at [dict get $corner name], slew $slew, load $load"
    lappend lines [header $corner]
    lappend lines ".include \"$netlist\""
    lappend lines ".include \"$bias_netlist\""
    lappend lines ""
    lappend lines "VVDD    VDD    0      {vdd}"
    lappend lines "VVSS    VSS    0      0"
    lappend lines "VIOVDD  IOVDD  0      {iovdd}"
    lappend lines "VIOVSS  IOVSS  0      0"
    lappend lines "VD      D      0      pwl([ramp $middle $slew 0 $vdd_volts])"
    lappend lines "XDUT    D PADP PADN VBIAS IOVDD IOVSS VDD VSS $cell"
    lappend lines "XBIAS   VBIAS IOVDD IOVSS VDD VSS PADP PADN bdrv_bias"
    lappend lines "CPADP   PADP   0      $load"
    lappend lines "CPADN   PADN   0      $load"
    lappend lines ".option $options"
    lappend lines ""
    lappend lines ".control"

    foreach edge {rise fall} from [list 0 $vdd_volts] to [list $vdd_volts 0] {
        set other [expr {$edge eq "rise" ? "fall" : "rise"}]
        if {$edge eq "fall"} {
            lappend lines "alter @VD\[pwl\] = \[ [ramp $middle $slew $from $to] \]"
        }
        lappend lines "tran $tstep $stop 0 $tmax"
        lappend lines "meas tran ${edge}_input when v(d)=$half_vdd $edge=1"
        foreach pad {padp padn} pad_edge [list $edge $other] {
            foreach share {0.1 0.5 0.9} label {low middle high} {
                set volts [format %.6g [expr {$share * $io_volts}]]
                foreach count {1 last} {
                    lappend lines "meas tran ${edge}_${pad}_${label}_$count when v($pad)=$volts $pad_edge=$count"
                }
            }
        }
        foreach source {vvdd viovdd vd} {
            lappend lines "meas tran ${edge}_${source}_integral integ i($source) from=0 to=$stop"
            lappend lines "meas tran ${edge}_${source}_rest find i($source) at=0"
            lappend lines "meas tran ${edge}_${source}_end find i($source) at=[expr {$stop - 1e-12}]"
        }
        lappend lines "destroy all"
    }
    lappend lines "quit"
    lappend lines ".endc"
    lappend lines ".end"
    return [join $lines "\n"]
}

# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

proc char::spiceinit {folder} {
    variable kit_root
    variable osdi_files
    set handle [open $folder/.spiceinit w]
    puts $handle "set num_threads=1"
    puts $handle "set ng_nomodcheck"
    puts $handle "set numdgt=10"
    foreach file $osdi_files {
        puts $handle "osdi $kit_root/ihp-sg13g2/libs.tech/ngspice/osdi/$file"
    }
    close $handle
}

# Runs ngspice on deck.sp in every folder, at most jobs at a time, each
# bound by timeout seconds. Returns {folder status} pairs; a timed-out
# run has status 124.
proc char::run_all {folders jobs timeout} {
    variable pending $folders
    variable running 0
    variable status
    variable output
    array unset status
    array unset output

    set here [pwd]
    while {[llength $pending] || $running} {
        while {$running < $jobs && [llength $pending]} {
            set folder [lindex $pending 0]
            set pending [lrange $pending 1 end]
            cd $folder
            set pipe [open [list | env HOME=$folder OMP_NUM_THREADS=1 \
                timeout $timeout ngspice -b deck.sp < /dev/null 2>@1] r]
            set output($folder) {}
            cd $here
            fconfigure $pipe -blocking 0
            fileevent $pipe readable [list char::finished $pipe $folder]
            incr running
        }
        vwait ::char::running
    }

    set result {}
    foreach folder $folders {
        lappend result $folder $status($folder)
    }
    return $result
}

proc char::finished {pipe folder} {
    variable running
    variable status
    variable output
    append output($folder) [read $pipe]
    if {![eof $pipe]} {
        return
    }
    set handle [open $folder/run.log w]
    puts -nonewline $handle $output($folder)
    close $handle
    unset output($folder)
    fconfigure $pipe -blocking 1
    if {[catch {close $pipe} message options]} {
        set code [dict get $options -errorcode]
        set status($folder) [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : 1}]
    } else {
        set status($folder) 0
    }
    incr running -1
}

# ----------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------

# {name value} of every measure and print of a log. Any ngspice error
# or failed measure is an error that names the run, because a missing
# figure would otherwise leave a hole in a table.
proc char::read_log {path} {
    if {![file readable $path]} {
        error "$path: ngspice wrote no log"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set values [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^\s*meas(?:ure)?\s+\w+\s+(\w+).*failed!} $line -> name]
                || [regexp {^\s*Error: measure\s+(\w+)} $line -> name]} {
            error "$path: measure $name failed"
        }
        if {[regexp -nocase {^\s*(error\M|fatal\M)|simulation\(s\) aborted|timestep too small|no such command|unable to open} $line]} {
            error "$path: ngspice error: [string trim $line]"
        }
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)} $line -> name number]} {
            if {![string is double -strict $number]} {
                set number "unparsable: [string trim $line]"
            }
            dict set values [string tolower $name] $number
        }
    }
    if {![dict size $values]} {
        error "$path: no result in the ngspice output"
    }
    return $values
}

proc char::value {values name path} {
    if {![dict exists $values $name]} {
        error "$path: ngspice output has no $name"
    }
    set number [dict get $values $name]
    if {![string is double -strict $number]} {
        error "$path: $name is $number"
    }
    return $number
}

# The slower of two readings of one edge, whatever their order
proc char::worse {first second} {
    foreach number [list $first $second] {
        if {![string is double -strict $number]} {
            error "worse: $number is no number"
        }
    }
    return [expr {max($first, $second)}]
}

# Figures of one run: for each edge of D, the delay and slew of each
# pad, the energy drawn beyond leakage and the loads' charge, the charge
# through D, and the leakage at rest before the edge (the transient's
# operating point).
proc char::figures {point path} {
    set values [read_log $path]
    dict with point {}
    set vdd_volts [dict get $corner vdd]
    set io_volts [dict get $corner param_iovdd]
    set middle [expr {$char::lead + $slew / 1.6}]
    set stop [expr {$middle + $window}]

    set result [dict create]
    foreach edge {rise fall} {
        set input [value $values ${edge}_input $path]
        foreach pad {padp padn} {
            set first [expr {[value $values ${edge}_${pad}_middle_1 $path] - $input}]
            set last [expr {[value $values ${edge}_${pad}_middle_last $path] - $input}]
            dict set result $edge $pad delay [worse $first $last]
            set slews {}
            foreach count {1 last} {
                lappend slews [expr {abs([value $values ${edge}_${pad}_high_$count $path]
                                      - [value $values ${edge}_${pad}_low_$count $path])}]
            }
            dict set result $edge $pad slew [worse {*}$slews]
        }

        foreach source {vvdd viovdd vd} {
            set rest($source) [value $values ${edge}_${source}_rest $path]
            set integral [value $values ${edge}_${source}_integral $path]
            set end [value $values ${edge}_${source}_end $path]
            set charge($source) [expr {-($integral - $end * $stop)}]
        }
        set drawn [expr {$vdd_volts * $charge(vvdd) + $io_volts * $charge(viovdd)}]
        set loads [expr {$load * $io_volts * $io_volts}]
        dict set result $edge energy [expr {$drawn - $loads}]
        dict set result $edge input_charge [expr {abs($charge(vd))}]

        set from [expr {$edge eq "rise" ? 0 : $vdd_volts}]
        dict set result $edge vdd_leakage [expr {-$vdd_volts * $rest(vvdd)}]
        dict set result $edge io_leakage [expr {-$io_volts * $rest(viovdd)}]
        dict set result $edge leakage [expr {-($vdd_volts * $rest(vvdd) + $io_volts * $rest(viovdd) + $from * $rest(vd))}]
    }
    return $result
}
