# ======================================================================
# build.tcl              Magic batch entry of the bdrv generator
# ======================================================================

set gendir [file dirname [file normalize [info script]]]
source [file join $gendir bdrv.tcl]

proc env_or_empty {name} {
    if {[info exists ::env($name)]} { return $::env($name) }
    return ""
}

# Magic stays at its prompt after an uncaught error, so every failure
# leaves through an explicit exit code.
if {[catch {
    set raw [dict create \
        style [env_or_empty BDRV_STYLE] \
        wp    [env_or_empty BDRV_WP] \
        wn    [env_or_empty BDRV_WN] \
        wf    [env_or_empty BDRV_WF] \
        l     [env_or_empty BDRV_L] \
        s     [env_or_empty BDRV_S]]
    set params [bdrv::check_params $raw]
    set name [bdrv::check_name [env_or_empty BDRV_NAME] [dict get $params style]]
    bdrv::build_slice $name $params [env_or_empty BDRV_BUILD]
} message]} {
    puts stderr "bdrv: $message"
    if {[info exists ::env(BDRV_TRACE)]} { puts stderr $::errorInfo }
    exit 1
}
exit 0
