#!/usr/bin/env tclsh
# ======================================================================
# characterise.tcl       Liberty of the slices and drive rows at every corner
# ======================================================================

set char_dir [file dirname [file normalize [info script]]]
source $char_dir/spice.tcl
source $char_dir/liberty.tcl

# ----------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------

# Slew of D (10 to 90 percent) and load on each pad. Delay and slew are
# close to linear in the load, so the load axis holds its two ends only.
# The fall delay bends with the slew of D, which takes the middle point:
# with it, halfway between points the tables stay within 2.1 percent of
# ngspice at every corner, and without it the fall delay is 3.6 percent
# off at ff.
set slews  {50e-12 400e-12 1.2e-9}
set loads  {0.5e-12 10e-12}

# Transient after the 50 percent point of D: a base and a share for each
# pF of load, stretched at ss
set window_base     3e-9
set window_per_pf   0.7e-9
set window_slow     1.6

set drivers {
    bdrv_slice_plain bdrv_slice_island bdrv_slice_typea bdrv_slice_typeb
    bdrv_tx_typeb_x2
}
set blocks {bdrv_bias bdrv_term}

# ----------------------------------------------------------------------
# Arguments
# ----------------------------------------------------------------------

# -simulate 0 writes the libraries again from the logs of the last run.
# -slews and -loads replace the grid, for short runs of the tests.
array set option {
    -limits   signoff/bdrv.limits.toml
    -netlists build/extracted
    -lef      lef
    -work     build/char/runs
    -out      build/lib
    -jobs     0
    -timeout  900
    -cells    {}
    -corners  {}
    -slews    {}
    -loads    {}
    -simulate 1
}
foreach {key value} $argv {
    if {![info exists option($key)]} {
        puts stderr "characterise.tcl: unknown option $key"
        exit 2
    }
    set option($key) $value
}
if {$option(-jobs) <= 0} {
    set option(-jobs) [exec nproc]
}
if {[llength $option(-cells)]} {
    set drivers $option(-cells)
}
foreach key {-slews -loads} {
    if {[llength $option($key)]} {
        set [string range $key 1 end] $option($key)
    }
}

# ----------------------------------------------------------------------
# LEF size and pins
# ----------------------------------------------------------------------

proc lef_view {path} {
    if {![file readable $path]} {
        error "LEF $path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $text -> width height]} {
        error "$path has no SIZE"
    }
    set pins {}
    foreach {-> pin direction use} [regexp -all -inline {PIN\s+(\S+)\s+DIRECTION\s+(\w+)\s*;\s*USE\s+(\w+)} $text] {
        if {$use eq "SIGNAL"} {
            lappend pins $pin [string tolower $direction]
        }
    }
    return [list area [expr {$width * $height}] pins $pins]
}

# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

proc folder_of {work cell corner point} {
    return $work/$cell/[dict get $corner name]/$point
}

proc write_deck {folder text} {
    file mkdir $folder
    char::spiceinit $folder
    set handle [open $folder/deck.sp w]
    puts $handle $text
    close $handle
}

# A drive row is characterised on the sharpest and the slowest slew of
# the grid only, to keep CI within its budget. A slice takes them all.
proc cell_slews {biased} {
    global slews
    if {$biased || [llength $slews] < 3} {
        return $slews
    }
    return [list [lindex $slews 0] [lindex $slews end]]
}

proc main {} {
    global option slews loads drivers blocks window_base window_per_pf window_slow

    foreach axis {slews loads} {
        foreach value [set $axis] {
            if {![string is double -strict $value] || $value <= 0} {
                error "$axis: $value is no positive number"
            }
        }
    }
    set corners [char::read_corners $option(-limits)]
    if {[llength $option(-corners)]} {
        set chosen {}
        foreach name $option(-corners) {
            set corner {}
            foreach candidate $corners {
                if {[dict get $candidate name] eq $name} {
                    set corner $candidate
                }
            }
            if {$corner eq ""} {
                error "$option(-limits) has no corner $name"
            }
            lappend chosen $corner
        }
        set corners $chosen
    }
    set work [file normalize $option(-work)]
    if {$option(-simulate)} {
        file delete -force $work
    }
    file mkdir $work/netlists

    # Canonical netlists, small resistors raised
    set bias_netlist [char::solvable $option(-netlists)/bdrv_bias.spice $work/netlists/bdrv_bias.spice]
    foreach cell $drivers {
        set netlist($cell) [char::solvable $option(-netlists)/$cell.spice $work/netlists/$cell.spice]
        set biased($cell) [expr {"VBIAS" in [char::ports $netlist($cell)]}]
    }

    # Decks, and a VBIAS step for every slice
    set folders {}
    foreach corner $corners {
        set factor [expr {[dict get $corner process] eq "ss" ? $window_slow : 1.0}]
        foreach cell $drivers {
            set fixture [expr {$biased($cell) ? $bias_netlist : ""}]
            set grid [cell_slews $biased($cell)]
            foreach slew $grid slew_at [lsearch -all $grid *] {
                foreach load $loads load_at [lsearch -all $loads *] {
                    set window [expr {$factor * ($window_base + $window_per_pf * $load / 1e-12)}]
                    set point [dict create cell $cell corner $corner slew $slew load $load \
                        window $window netlist $netlist($cell) bias_netlist $fixture]
                    set folder [folder_of $work $cell $corner slew${slew_at}_load$load_at]
                    if {$option(-simulate)} {
                        write_deck $folder [char::deck $point]
                    }
                    set points($folder) $point
                    lappend folders $folder
                }
            }
            if {$biased($cell)} {
                set folder [folder_of $work $cell $corner vbias]
                if {$option(-simulate)} {
                    write_deck $folder [char::bias_deck [dict create cell $cell corner $corner \
                        netlist $netlist($cell)]]
                }
                lappend folders $folder
            }
        }
    }

    set statuses {}
    if {$option(-simulate)} {
        puts "characterise: [llength $folders] runs on $option(-jobs) cores"
        set statuses [char::run_all $folders $option(-jobs) $option(-timeout)]
    }
    set failed {}
    foreach {folder status} $statuses {
        if {$status == 124} {
            lappend failed "$folder: ngspice timed out after $option(-timeout) s"
        } elseif {$status != 0} {
            lappend failed "$folder: ngspice exited $status"
        }
    }
    if {[llength $failed]} {
        error [join $failed "\n"]
    }

    # Figures
    foreach folder $folders {
        if {[info exists points($folder)]} {
            set figures($folder) [char::figures $points($folder) $folder/run.log]
        } else {
            set figures($folder) [char::bias_capacitance $folder/run.log]
        }
    }

    # Libraries
    file mkdir $option(-out)
    foreach corner $corners {
        set cells_text {}
        foreach cell $drivers {
            set grid [cell_slews $biased($cell)]
            set rows [dict create]
            foreach edge {rise fall} {
                foreach pad {padp padn} {
                    foreach kind {delay slew} {
                        set table {}
                        foreach slew_at [lsearch -all $grid *] {
                            set row {}
                            foreach load_at [lsearch -all $loads *] {
                                set folder [folder_of $work $cell $corner slew${slew_at}_load$load_at]
                                lappend row [dict get $figures($folder) $edge $pad $kind]
                            }
                            lappend table $row
                        }
                        dict set rows $edge $pad $kind $table
                    }
                }
                set table {}
                foreach slew_at [lsearch -all $grid *] {
                    set row {}
                    foreach load_at [lsearch -all $loads *] {
                        set folder [folder_of $work $cell $corner slew${slew_at}_load$load_at]
                        lappend row [dict get $figures($folder) $edge energy]
                    }
                    lappend table $row
                }
                dict set rows $edge energy $table
            }

            # Capacitance and leakage from the sharpest edge at the lightest load
            set first $figures([folder_of $work $cell $corner slew0_load0])
            set vdd_volts [dict get $corner vdd]
            set input [dict create \
                rise [expr {[dict get $first rise input_charge] / $vdd_volts}] \
                fall [expr {[dict get $first fall input_charge] / $vdd_volts}]]
            set leakage [dict create rise [dict get $first rise] fall [dict get $first fall]]
            set bias_capacitance ""
            if {$biased($cell)} {
                set bias_capacitance $figures([folder_of $work $cell $corner vbias])
            }
            set view [lef_view $option(-lef)/$cell.lef]
            lappend cells_text [char::driver_cell $cell [dict get $view area] $corner $grid $loads \
                $rows $input $leakage $bias_capacitance]
        }
        foreach cell $blocks {
            set view [lef_view $option(-lef)/$cell.lef]
            lappend cells_text [char::block_cell $cell [dict get $view area] [dict get $view pins]]
        }

        set file [file tail [dict get $corner lib]]
        set name [file rootname $file]
        set handle [open $option(-out)/$file w]
        puts $handle "/* [string repeat = 70] */"
        puts $handle [format "/* %-70s */" "$file  Slices, rows and blocks of bdrv at [dict get $corner name]"]
        puts $handle "/* [string repeat = 70] */"
        puts $handle ""
        puts $handle "/* Generated by char/characterise.tcl from the RC-extracted netlists; do not edit. */"
        puts $handle ""
        puts $handle [char::library_header $name $corner $slews $loads]
        puts $handle [join $cells_text "\n"]
        puts $handle "\}"
        close $handle
        puts "characterise: wrote $option(-out)/$file"
    }
}

if {[catch main message]} {
    puts stderr "characterise: $message"
    exit 1
}
