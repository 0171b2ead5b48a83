# ======================================================================
# bdrv.tcl               Loader of the bdrv generator procedures
# ======================================================================

namespace eval bdrv {
    variable gendir [file dirname [file normalize [info script]]]
}

foreach part {params draw devices fingers half levelup frame slice bias term row output} {
    set path [file join $bdrv::gendir $part.tcl]
    if {[file exists $path]} { source $path }
}
