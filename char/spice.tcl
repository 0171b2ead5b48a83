# ======================================================================
# spice.tcl              ngspice decks, runs and results of the characteriser
# ======================================================================

# Without a shunt of 1e15 ohm on every node, the operating point of the
# typeb rows failed at the P+ island diode (dpantenna) in half of their
# runs, for some orders of the same netlist. On a point of the x2 row
# the shunt moved no delay in its seventh digit and the VDD leakage by
# 0.02 percent.
namespace eval char {
    variable kit_root    [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    variable osdi_files  {mosvar.osdi psp103.osdi psp103_nqs.osdi r3_cmc.osdi}
    variable options     "klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 rshunt=1e15"
    variable tstep       20e-12
    variable tmax        50e-12
    variable lead        100e-12
    variable least_ohms  0.05
    variable driver_ports {D PADP PADN IOVDD IOVSS VDD VSS}
    variable bias_step   0.1
    variable bias_ramp   100e-12
    variable bias_settle 10e-9
}

# ----------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------

# Whole text of a file, or the error missing where it cannot be read
proc char::read_file {path missing} {
    if {![file readable $path]} {
        error $missing
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Every [[corner]] of a limits file as a dict of its keys. Only the flat
# keys and the inline params table are read, which is all that the
# corner entries hold.
proc char::read_corners {path} {
    set lines [split [read_file $path "limits file $path is missing"] "\n"]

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

# Copy of an extracted netlist in canonical form, with every resistor
# under least_ohms raised to it. Magic's micro-ohm pieces stall ngspice,
# and signoff raises them the same way before it simulates the cell
# again. Magic numbers the nodes of its resistor networks and orders
# its elements differently from one run to the next, and ngspice's
# answers move with that order within its tolerances (0.2 percent in a
# delay, far more in the smallest leakage), so the copy renames every
# inner node and sorts the elements by the circuit alone.
proc char::solvable {source target} {
    set text [read_file $source "netlist $source is missing"]

    set handle [open $target w]
    puts -nonewline $handle [canonical $text $source]
    close $handle
    return $target
}

# Subcircuit name, ports and elements of a flat netlist. Each element is
# {kind signature terminals symmetric}; a resistor's or capacitor's two
# terminals are interchangeable.
proc char::parse_netlist {text source} {
    variable least_ohms
    set lines {}
    foreach line [split $text "\n"] {
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set name ""
    set ports {}
    set elements {}
    set ended 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string index [lindex $words 0] 0] eq "*"} {
            continue
        }
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {
            if {$name ne ""} {
                error "$source holds more than one subcircuit"
            }
            set name [lindex $words 1]
            set ports [lrange $words 2 end]
            continue
        }
        if {$head eq ".ends"} {
            set ended 1
            continue
        }
        if {$name eq "" || $ended} {
            error "$source: line outside the subcircuit: $line"
        }
        switch -- [string index $head 0] {
            r - c {
                if {[llength $words] < 4} {
                    error "$source: unreadable element: $line"
                }
                set value [lindex $words 3]
                if {[string index $head 0] eq "r" && [string is double -strict $value]
                        && $value < $least_ohms} {
                    set value $least_ohms
                }
                set signature [concat [string index $head 0] $value [lrange $words 4 end]]
                lappend elements [list [string index $head 0] $signature [lrange $words 1 2] 1]
            }
            x {
                set model_at [expr {[llength $words] - 1}]
                set first_parameter [lsearch -glob $words *=*]
                if {$first_parameter >= 0} {
                    set model_at [expr {$first_parameter - 1}]
                }
                if {$model_at < 2} {
                    error "$source: unreadable element: $line"
                }
                set signature [concat x [lrange $words $model_at end]]
                lappend elements [list x $signature [lrange $words 1 [expr {$model_at - 1}]] 0]
            }
            default {
                error "$source: element of an unknown kind: $line"
            }
        }
    }
    if {$name eq "" || !$ended} {
        error "$source holds no complete subcircuit"
    }
    if {![llength $elements]} {
        error "$source: subcircuit $name holds no element"
    }
    return [list $name $ports $elements]
}

# Colours of the nodes refined until they split no further: each round
# a node takes its own colour and those of the elements and nodes around
# it. Colours are ranks of sorted signatures, so they follow the circuit
# and never the names.
proc char::refine {colours incident elements} {
    set classes [llength [lsort -unique [dict values $colours]]]
    while 1 {
        set signatures [dict create]
        dict for {node colour} $colours {
            set items {}
            foreach {index role} [dict get $incident $node] {
                lassign [lindex $elements $index] kind signature terminals symmetric
                set around {}
                foreach terminal $terminals {
                    lappend around [dict get $colours $terminal]
                }
                if {$symmetric} {
                    set around [lsort -integer [lreplace $around $role $role]]
                    set role s
                }
                lappend items "$signature|$role|[join $around ,]"
            }
            dict set signatures $node "$colour;[join [lsort $items] ;]"
        }
        set ranks [dict create]
        foreach signature [lsort -unique [dict values $signatures]] {
            dict set ranks $signature [dict size $ranks]
        }
        dict for {node signature} $signatures {
            dict set colours $node [dict get $ranks $signature]
        }
        if {[dict size $ranks] == $classes} {
            return $colours
        }
        set classes [dict size $ranks]
    }
}

# Netlist text in which the inner nodes are named n1, n2 and so on by
# their refined colour and the elements are sorted, so that two
# extractions of one layout give the same text. Nodes that refinement
# cannot tell apart are set apart one at a time in the order of their
# old names, which gives the same text wherever they are symmetric.
# Devices come first, then resistors and capacitors, as Magic writes
# them.
proc char::canonical {text source} {
    lassign [parse_netlist $text $source] name ports elements

    set colours [dict create]
    set incident [dict create]
    foreach element $elements index [lsearch -all $elements *] {
        foreach terminal [lindex $element 2] role [lsearch -all [lindex $element 2] *] {
            dict lappend incident $terminal $index $role
            dict set colours $terminal 0
        }
    }
    foreach port $ports {
        if {![dict exists $colours $port]} {
            dict set incident $port {}
        }
    }
    set port_colours [lsort -unique $ports]
    foreach port $ports {
        dict set colours $port [expr {1 + [lsearch -exact $port_colours $port]}]
    }

    set colours [refine $colours $incident $elements]
    while {[dict size $colours] > [llength [lsort -unique [dict values $colours]]]} {
        set members [dict create]
        foreach node [lsort [dict keys $colours]] {
            dict lappend members [dict get $colours $node] $node
        }
        foreach colour [lsort -integer [dict keys $members]] {
            if {[llength [dict get $members $colour]] > 1} {
                break
            }
        }
        dict set colours [lindex [dict get $members $colour] 0] [dict size $colours]
        set colours [refine $colours $incident $elements]
    }

    set names [dict create]
    set count 0
    foreach {node colour} [lsort -integer -stride 2 -index 1 $colours] {
        if {$node in $ports} {
            dict set names $node $node
        } else {
            dict set names $node n[incr count]
        }
    }

    set rows {}
    foreach element $elements {
        lassign $element kind signature terminals symmetric
        set renamed {}
        foreach terminal $terminals {
            lappend renamed [dict get $names $terminal]
        }
        if {$symmetric} {
            set renamed [lsort -dictionary $renamed]
        }
        lappend rows [list $kind $renamed [lrange $signature 1 end]]
    }

    set lines [list "* $name, canonical copy of an extracted netlist" ".subckt $name $ports"]
    foreach kind {x r c} {
        set number 0
        foreach row [lsort -dictionary [lsearch -all -inline -index 0 -exact $rows $kind]] {
            lassign $row kind renamed rest
            lappend lines [join [concat [string toupper $kind][incr number] $renamed $rest]]
        }
    }
    lappend lines ".ends $name"
    return "[join $lines \n]\n"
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

# Ports of the subcircuit that a netlist defines
proc char::ports {path} {
    set text [read_file $path "netlist $path is missing"]
    if {![regexp -nocase -line {^\.subckt\s+\S+\s+(.*)$} $text -> ports]} {
        error "$path defines no subcircuit"
    }
    return [regexp -all -inline {\S+} $ports]
}

# Include lines and instances of the cell under test, each port on the
# net of its name, and of bdrv_bias when its netlist is given
proc char::fixture {cell netlist bias_netlist} {
    variable driver_ports
    set ports [ports $netlist]
    foreach port $driver_ports {
        if {$port ni $ports} {
            error "$netlist: $cell has no port $port"
        }
    }
    set includes [list ".include \"$netlist\""]
    set instances [list [format "%-8s%s %s" XDUT [join $ports] $cell]]
    if {$bias_netlist ne ""} {
        lappend includes ".include \"$bias_netlist\""
        lappend instances "XBIAS   VBIAS IOVDD IOVSS VDD VSS PADP PADN bdrv_bias"
    }
    return [list $ports $includes $instances]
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
    # A slice takes VBIAS from bdrv_bias, whose pad straps join the pads
    # as in a row; a drive row holds its own bias cell.
    lassign [fixture $cell $netlist $bias_netlist] ports includes instances
    if {"VBIAS" in $ports && $bias_netlist eq ""} {
        error "$cell has a VBIAS port and no bias cell"
    }
    if {"VBIAS" ni $ports && $bias_netlist ne ""} {
        error "$cell has no VBIAS port and a bias cell"
    }

    set lines {}
    lappend lines "* $cell at [dict get $corner name], slew $slew, load $load"
    lappend lines [header $corner]
    lappend lines {*}$includes ""
    lappend lines "VVDD    VDD    0      {vdd}"
    lappend lines "VVSS    VSS    0      0"
    lappend lines "VIOVDD  IOVDD  0      {iovdd}"
    lappend lines "VIOVSS  IOVSS  0      0"
    lappend lines "VD      D      0      pwl([ramp $middle $slew 0 $vdd_volts])"
    lappend lines {*}$instances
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

# VBIAS held by a source that steps down by bias_step with the slice
# idle, once with D low and once with D high. The step starts from
# IOVDD, where bdrv_bias holds VBIAS.
proc char::bias_deck {point} {
    variable options
    variable tstep
    variable tmax
    variable lead
    variable bias_step
    variable bias_ramp
    variable bias_settle
    dict with point {}

    set vdd_volts [dict get $corner vdd]
    set io_volts [dict get $corner param_iovdd]
    set stop [expr {$lead + $bias_ramp + $bias_settle}]
    lassign [fixture $cell $netlist ""] ports includes instances
    if {"VBIAS" ni $ports} {
        error "$netlist: $cell has no port VBIAS"
    }

    set lines {}
    lappend lines "* VBIAS capacitance of $cell at [dict get $corner name]"
    lappend lines [header $corner]
    lappend lines {*}$includes ""
    lappend lines "VVDD    VDD    0      {vdd}"
    lappend lines "VVSS    VSS    0      0"
    lappend lines "VIOVDD  IOVDD  0      {iovdd}"
    lappend lines "VIOVSS  IOVSS  0      0"
    lappend lines "VD      D      0      0"
    lappend lines [format "VVBIAS  VBIAS  0      pwl(0 %s %.6e %s %.6e %s)" $io_volts $lead $io_volts \
        [expr {$lead + $bias_ramp}] [format %.6g [expr {$io_volts - $bias_step}]]]
    lappend lines {*}$instances
    lappend lines ".option $options"
    lappend lines ""
    lappend lines ".control"
    foreach state {low high} level [list 0 $vdd_volts] {
        if {$state eq "high"} {
            lappend lines "alter VD dc = $level"
        }
        lappend lines "tran $tstep $stop 0 $tmax"
        lappend lines "meas tran ${state}_vvbias_integral integ i(vvbias) from=$lead to=$stop"
        lappend lines "meas tran ${state}_vvbias_end find i(vvbias) at=[expr {$stop - 1e-12}]"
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
    set text [read_file $path "$path: ngspice wrote no log"]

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

# Capacitance at VBIAS from a bias_deck log: the charge that the step
# drew beyond the settled leakage, over the step, the larger of the two
# states of D
proc char::bias_capacitance {path} {
    variable bias_step
    variable bias_ramp
    variable bias_settle
    set values [read_log $path]
    set length [expr {$bias_ramp + $bias_settle}]
    set capacitances {}
    foreach state {low high} {
        set integral [value $values ${state}_vvbias_integral $path]
        set end [value $values ${state}_vvbias_end $path]
        set capacitance [expr {($integral - $end * $length) / $bias_step}]
        if {$capacitance <= 0} {
            error "$path: VBIAS gave up no charge with D $state"
        }
        lappend capacitances $capacitance
    }
    return [worse {*}$capacitances]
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
