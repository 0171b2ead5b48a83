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
    set build [env_or_empty BDRV_BUILD]
    switch -- [env_or_empty BDRV_CELL] {
        "" {
            set name [bdrv::check_name [env_or_empty BDRV_NAME] [dict get $params style]]
            bdrv::build_slice $name $params $build
        }
        bias {
            lassign [bdrv::draw_slice bdrv_frame_reference $params] width height tracks
            bdrv::build_cell bdrv_bias $build [list bdrv::draw_bias bdrv_bias $tracks $width]
        }
        term {
            lassign [bdrv::draw_slice bdrv_frame_reference $params] width height tracks
            bdrv::build_cell bdrv_term $build [list bdrv::draw_term bdrv_term $tracks]
        }
        row {
            set slice bdrv_slice_[dict get $params style]
            lassign [bdrv::draw_slice $slice $params] width height tracks
            bdrv::draw_bias bdrv_bias $tracks $width
            bdrv::draw_term bdrv_term $tracks
            set cells [bdrv::row_cells [list bdrv_bias $slice $slice bdrv_term] $width]
            bdrv::build_cell bdrv_row $build [list bdrv::draw_row bdrv_row $cells $tracks]
        }
        row_pairs {
            lassign [bdrv::draw_styles $raw] width tracks
            bdrv::draw_bias bdrv_bias $tracks $width
            bdrv::draw_term bdrv_term $tracks
            set names [concat bdrv_term bdrv_bias \
                [lmap style $bdrv::style_pairs {string cat bdrv_slice_ $style}] bdrv_term]
            bdrv::build_cell bdrv_row_pairs $build [list bdrv::draw_row bdrv_row_pairs \
                [bdrv::row_cells $names $width] $tracks {CT_LEFT CT_RIGHT}]
        }
        default {
            error "CELL: unknown cell '[env_or_empty BDRV_CELL]', the cells are bias, term, row\
                   and row_pairs"
        }
    }
} message]} {
    puts stderr "bdrv: $message"
    if {[info exists ::env(BDRV_TRACE)]} { puts stderr $::errorInfo }
    exit 1
}
exit 0
