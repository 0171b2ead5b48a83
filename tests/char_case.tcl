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
