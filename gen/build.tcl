# ======================================================================
# build.tcl              Magic batch entry of the bdrv generator
# ======================================================================

set gendir [file dirname [file normalize [info script]]]
source [file join $gendir bdrv.tcl]
source [file join $gendir row_schematic.tcl]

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
            set style [dict get $params style]
            set count [bdrv::check_row_count [env_or_empty BDRV_COUNT]]
            set name bdrv_tx_${style}_x$count
            set slice bdrv_slice_$style
            set names [concat bdrv_bias [lrepeat $count $slice]]
            set schematic [bdrv::row_schematic $name "Drive row, bias and $count $style slices" $names]

            lassign [bdrv::draw_slice $slice $params] width height tracks
            bdrv::draw_bias bdrv_bias $tracks $width
            bdrv::build_cell $name $build [list bdrv::draw_row $name \
                [bdrv::row_cells $names $width] $tracks {} output]
            bdrv::write_row_schematic [file join $build spice $name.spice] $schematic
        }
        row_pairs {
            set names [concat bdrv_term bdrv_bias \
                [lmap style $bdrv::style_pairs {string cat bdrv_slice_ $style}] bdrv_term]
            set schematic [bdrv::row_schematic bdrv_row_pairs "Style test row, every pair of styles" \
                $names {CT_LEFT CT_RIGHT}]

            lassign [bdrv::draw_styles $raw] width tracks
            bdrv::draw_bias bdrv_bias $tracks $width
            bdrv::draw_term bdrv_term $tracks
            bdrv::build_cell bdrv_row_pairs $build [list bdrv::draw_row bdrv_row_pairs \
                [bdrv::row_cells $names $width] $tracks {CT_LEFT CT_RIGHT}]
            bdrv::write_row_schematic [file join $build spice bdrv_row_pairs.spice] $schematic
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
