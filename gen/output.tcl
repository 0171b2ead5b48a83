# ======================================================================
# output.tcl             GDS, .mag and LEF of a finished cell
# ======================================================================

# Builds one slice and writes its views under build. Everything is
# written to a scratch folder first and moved at the end, so a failed
# build leaves no partial view behind.
proc bdrv::build_slice {params build} {
    if {$build eq ""} { set build build }
    set name bdrv_slice_[dict get $params style]
    set scratch [file normalize [file join $build tmp $name.[pid]]]
    file mkdir $scratch
    if {[catch {write_views $name $params $scratch} message]} {
        file delete -force $scratch
        catch {file delete [file join $build tmp]}
        error $message $::errorInfo
    }

    foreach {kind ext} {gds gds mag mag lef lef} {
        file mkdir [file join $build $kind]
        file rename -force [file join $scratch $name.$ext] [file join $build $kind $name.$ext]
    }
    file delete -force $scratch
    catch {file delete [file join $build tmp]}
}

proc bdrv::write_views {name params scratch} {
    lassign [draw_slice $name $params] width height
    load $name
    property LEFclass BLOCK
    puts "bdrv: $name [format %.2f $width] x [format %.2f $height] um"

    set here [pwd]
    cd $scratch
    gds datestamp 0
    gds write $name.gds
    save $name.mag
    lef write $name.lef -hide
    cd $here
}
