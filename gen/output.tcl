# ======================================================================
# output.tcl             GDS, .mag and LEF of a finished cell
# ======================================================================

# Cell name of a build: the style's library name by default, or a name
# of its own for a variant
proc bdrv::check_name {name style} {
    if {$name eq ""} { return bdrv_slice_$style }
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        error "NAME: cell name '$name' is not a letter followed by letters,\
               digits and underscores"
    }
    return $name
}

# Builds one slice and writes its views under build, with the variant
# schematic filled from its parameters
proc bdrv::build_slice {name params build} {
    build_cell $name $build [list bdrv::draw_slice $name $params] $params
}

# Builds one cell: the command draw draws it into cell name and returns
# its width and height. Everything is written to a scratch folder first
# and moved at the end, so a failed build leaves no partial view behind.
proc bdrv::build_cell {name build draw {params {}}} {
    if {$build eq ""} { set build build }
    set scratch [file normalize [file join $build tmp $name.[pid]]]
    file mkdir $scratch
    if {[catch {write_views $name $draw $params $scratch} message]} {
        file delete -force $scratch
        catch {file delete [file join $build tmp]}
        error $message $::errorInfo
    }

    set views {gds gds mag mag lef lef}
    if {$params ne ""} { lappend views spice spice }
    foreach {kind ext} $views {
        file mkdir [file join $build $kind]
        file rename -force [file join $scratch $name.$ext] [file join $build $kind $name.$ext]
    }
    file delete -force $scratch
    catch {file delete [file join $build tmp]}
}

proc bdrv::write_views {name draw params scratch} {
    lassign [{*}$draw] width height
    load $name
    property LEFclass [lef_class $name]
    puts "bdrv: $name [format %.2f $width] x [format %.2f $height] um"

    set here [pwd]
    cd $scratch
    gds datestamp 0
    gds write $name.gds
    save $name.mag
    lef write $name.lef -hide
    cd $here
    if {$params ne ""} {
        write_schematic $name $params [file join $scratch $name.spice]
    }
}

# A block places the drive rows and the termination as area I/O cells,
# because signoff lets a port off unbuffered only at a pad cell. The
# slices and bdrv_bias are only ever placed inside a row.
proc bdrv::lef_class {name} {
    if {$name eq "bdrv_term" || [regexp {^bdrv_tx_\w+_x[0-9]+$} $name]} {
        return "PAD AREAIO"
    }
    return BLOCK
}

# ----------------------------------------------------------------------
# Schematic of a variant
# ----------------------------------------------------------------------

# The schematic is the committed netlist of the style with the sizes of
# the output devices and the cell name replaced. It is never taken from
# the layout, so lvs still compares two independent views.
proc bdrv::write_schematic {name params path} {
    variable gendir
    set style [dict get $params style]
    set source [file join [file dirname $gendir] cells bdrv_slice_$style.spice]
    set handle [open $source r]
    set text [read $handle]
    close $handle

    set l [format_size [dict get $params l_drawn]]
    set decap [decap_plan $params]
    set sizes [dict create \
        MP  [list [format_size [dict get $params wp]] $l [dict get $params nf_p]] \
        MNC [list [format_size [dict get $params wn]] $l [dict get $params nf_n]] \
        MNS [list [format_size [dict get $params wn]] $l [dict get $params nf_n]] \
        MCD [list [format_size [expr {[dict get $decap w] * [dict get $decap nf]}]] \
            [format_size [dict get $decap l]] [dict get $decap nf]]]
    set side [side_decap_plan $params]
    dict set sizes MCS [list [format_size [expr {[dict get $side w] * [dict get $side nf]}]] \
        [format_size [dict get $side l]] [dict get $side nf]]

    set lines {}
    set replaced 0
    foreach line [split $text \n] {
        # The device beside the pre-driver comes and goes with the sizes,
        # so it is written after the one under the strap, never copied
        if {[regexp {^X[PN]_MCS\s} $line]} continue
        if {[regexp {^X[PN]_(MP|MNC|MNS|MCD)\s} $line -> device]} {
            lassign [dict get $sizes $device] w length nf
            set count [regsub {w=\S+\s+l=\S+\s+ng=\S+} $line "w=${w}u l=${length}u ng=$nf" line]
            incr replaced $count
            if {$device eq "MCD" && [dict get $side nf] > 0} {
                lassign [dict get $sizes MCS] w length nf
                regsub {_MCD\M} $line _MCS side_line
                regsub {w=\S+\s+l=\S+\s+ng=\S+} $side_line "w=${w}u l=${length}u ng=$nf" side_line
                lappend lines $line
                set line $side_line
            }
        }
        regsub -all "\\mbdrv_slice_$style\\M" $line $name line
        lappend lines $line
    }
    if {$replaced != 8} {
        error "schematic: $source holds $replaced sized output devices and\
               decoupling capacitors, 8 expected"
    }

    set handle [open $path w]
    puts $handle [join [lrange $lines 0 2] \n]
    puts $handle "* Written by the bdrv generator (gen/output.tcl) from\
        cells/bdrv_slice_$style.spice"
    set shown {}
    foreach key {wp wn wf l s} {
        lappend shown [string toupper $key] [format_size [dict get $params $key]]
    }
    puts $handle "* with [join [lmap {key value} $shown {list $key $value}] {, }] um."
    puts $handle "* Gate length as the kit's generator draws it, [dict get $params l_drawn] um."
    puts -nonewline $handle [join [lrange $lines 3 end] \n]
    close $handle
}

proc bdrv::format_size {um} {
    return [format_um [expr {round($um * 1000)}]]
}
