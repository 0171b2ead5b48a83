# ======================================================================
# row_schematic.tcl      Self-contained schematic of an abutted row
# ======================================================================

namespace eval bdrv {
    variable row_ports {D PADP PADN IOVDD IOVSS VDD VSS}
}

# ----------------------------------------------------------------------
# Sources
# ----------------------------------------------------------------------

# Reads the committed schematic of one cell. Returns its port list and
# its text from the .subckt line on, without the file's banner. A block
# reads the row's netlist from its own folder, so a source that pulls in
# another file is refused rather than copied.
proc bdrv::read_subckt {cell} {
    variable gendir
    set path [file join [file dirname $gendir] cells $cell.spice]
    if {![file readable $path]} {
        error "schematic: no readable schematic of $cell at cells/$cell.spice"
    }
    set handle [open $path r]
    set lines [split [string trimright [read $handle]] \n]
    close $handle

    set start [lsearch -regexp $lines {^\.subckt\s}]
    if {$start < 0} {
        error "schematic: cells/$cell.spice holds no .subckt"
    }
    set ports [lrange [regexp -inline -all {\S+} [lindex $lines $start]] 1 end]
    if {[lindex $ports 0] ne $cell} {
        error "schematic: cells/$cell.spice defines [lindex $ports 0], not $cell"
    }
    if {[lsearch -regexp $lines {^\s*\.(include|lib)\M}] >= 0} {
        error "schematic: cells/$cell.spice includes another file"
    }
    if {[lsearch -regexp [lrange $lines $start+1 end] {^\.subckt\s}] >= 0} {
        error "schematic: cells/$cell.spice holds more than one .subckt"
    }
    if {[lsearch -exact $lines ".ends $cell"] < 0} {
        error "schematic: cells/$cell.spice has no '.ends $cell'"
    }

    # comments just above the .subckt line belong to it
    while {$start > 0 && [string match {\* [^=]*} [lindex $lines $start-1]]} {
        incr start -1
    }
    return [list [lrange $ports 1 end] [join [lrange $lines $start end] \n]]
}

# ----------------------------------------------------------------------
# Row
# ----------------------------------------------------------------------

# Text of the schematic of row `name`, whose cells are listed left to
# right. Each cell's ports join the row's nets of the same name, VBIAS
# stays inside, and the CT pin of every bdrv_term becomes the next of
# taps. The row's own subcircuit comes first, then every subcircuit it
# uses, copied from cells/.
proc bdrv::row_schematic {name title cells {taps {}}} {
    variable row_ports
    set terms [llength [lsearch -all -exact $cells bdrv_term]]
    if {$terms != [llength $taps]} {
        error "schematic: $terms bdrv_term cells, but the tap pins are '$taps'"
    }

    set sources {}
    foreach cell $cells {
        if {![dict exists $sources $cell]} {
            dict set sources $cell [read_subckt $cell]
        }
    }
    set ports [linsert $row_ports 3 {*}$taps]

    # instances
    set lines {}
    set slice 0
    set term 0
    foreach cell $cells {
        lassign [dict get $sources $cell] cell_ports
        switch -glob -- $cell {
            bdrv_slice_* { set instance X_S[incr slice] }
            bdrv_term    { set instance X_TERM[incr term] }
            default      { set instance X_[string toupper [string range $cell 5 end]] }
        }
        set nets {}
        foreach port $cell_ports {
            if {$port eq "CT"} {
                lappend nets [lindex $taps $term-1]
            } elseif {$port in $ports || $port eq "VBIAS"} {
                lappend nets $port
            } else {
                error "schematic: port $port of $cell meets no net of $name"
            }
        }
        lappend lines [format "%-8s %-52s %s" $instance $nets $cell]
    }

    set ruler "* [string repeat = 70]"
    set used [lmap cell [dict keys $sources] {string cat cells/ $cell .spice}]
    set text [list $ruler [format "* %-22s %s" $name.spice $title] $ruler ""]
    if {[llength $used] > 1} {
        set used [concat [join [lrange $used 0 end-1] {, }] and [lindex $used end]]
    }
    lappend text "* Written by gen/row_schematic.tcl from $used." ""
    lappend text ".subckt $name $ports" ""
    lappend text "* VBIAS runs inside the row by abutment and has no pin"
    lappend text {*}$lines "" ".ends $name"
    dict for {cell source} $sources {
        lappend text "" "" [lindex $source 1]
    }
    return "[join $text \n]\n"
}

proc bdrv::write_row_schematic {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}
