# ======================================================================
# char_case.tcl          Shared setup of the characteriser cases
# ======================================================================

lassign $argv repo work
set case_name [file rootname [file tail $argv0]]
source $repo/char/spice.tcl

proc pass {} {
    puts "PASS char/$::case_name"
    exit 0
}

proc fail {reason} {
    puts "FAIL char/$::case_name: $reason"
    exit 1
}

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Fails unless make characterise has extracted the row and the bias cell
# and built the row's LEF
proc require_row {cell} {
    foreach path [list $::repo/build/extracted/$cell.spice $::repo/build/extracted/bdrv_bias.spice \
            $::repo/build/lef/$cell.lef] {
        if {![file readable $path]} {
            fail "$path is missing (make characterise builds and extracts it)"
        }
    }
}

# The error that script raises, or fail when it raises none
proc error_of {script} {
    if {![catch {uplevel 1 $script} message]} {
        fail "no error from: $script"
    }
    return $message
}

# Corner tt of the locked limits
proc typical_corner {} {
    foreach corner [char::read_corners $::repo/signoff/bdrv.limits.toml] {
        if {[dict get $corner name] eq "tt"} {
            return $corner
        }
    }
    fail "the limits have no corner tt"
}

# Netlist text with every inner node renamed, the elements shuffled and
# two-terminal elements turned round, as two extractions of one layout
# may differ
proc relabelled {text seed} {
    expr {srand($seed)}
    set ports {}
    set body {}
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\.subckt\s+\S+\s+(.*)$} $line -> ports]} {
            set head $line
        } elseif {[regexp {^[RCXrcx]} $line]} {
            lappend body $line
        }
    }
    set names [dict create]
    set shuffled {}
    foreach line $body {
        set words [regexp -all -inline {\S+} $line]
        set last [expr {[string match -nocase x* $line] ? [lsearch -glob $words *=*] - 2 : 2}]
        if {$last < 0} {
            set last [expr {[llength $words] - 2}]
        }
        for {set at 1} {$at <= $last} {incr at} {
            set node [lindex $words $at]
            if {$node ni $ports && ![dict exists $names $node]} {
                dict set names $node q[expr {int(rand() * 1e9)}]_[dict size $names]
            }
            if {$node ni $ports} {
                lset words $at [dict get $names $node]
            }
        }
        if {$last == 2 && ![string match -nocase x* $line] && rand() < 0.5} {
            set words [lreplace $words 1 2 [lindex $words 2] [lindex $words 1]]
        }
        lset words 0 [string index [lindex $words 0] 0]e[llength $shuffled]
        lappend shuffled [list [expr {rand()}] [join $words]]
    }
    set lines [list "* relabelled" $head]
    foreach item [lsort -real -index 0 $shuffled] {
        lappend lines [lindex $item 1]
    }
    lappend lines ".ends"
    return "[join $lines \n]\n"
}
