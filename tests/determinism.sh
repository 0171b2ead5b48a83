#!/bin/bash
# ======================================================================
# determinism.sh         Two builds give the same views and Liberty
# ======================================================================
set -u

repo=$(cd "$(dirname "$0")/.." && pwd)
kind=$1
work=$2
python=${PYTHON_EXE:-/opt/eda/bin/python}

# ----------------------------------------------------------------------
# Slice views
# ----------------------------------------------------------------------

slice_views() {
    local style=$1 name=bdrv_slice_$1 run verdict
    for run in 1 2; do
        if ! (cd "$repo" && timeout 300 make -s slice STYLE="$style" BUILD="$work/$run" > "$work/$run.log" 2>&1 < /dev/null); then
            echo "FAIL determinism/$style: build $run failed ($(tail -n 1 "$work/$run.log"))"
            return
        fi
    done

    # LEF byte for byte, .mag but for its time stamp, GDS by content
    if ! cmp -s "$work/1/lef/$name.lef" "$work/2/lef/$name.lef"; then
        echo "FAIL determinism/$style: the LEF of two builds differs"
        return
    fi
    if ! diff -q <(grep -v '^timestamp' "$work/1/mag/$name.mag") \
                 <(grep -v '^timestamp' "$work/2/mag/$name.mag") > /dev/null; then
        echo "FAIL determinism/$style: the .mag of two builds differs"
        return
    fi
    verdict=$("$python" - "$work/1/gds/$name.gds" "$work/2/gds/$name.gds" <<'PY' 2>&1
import sys
import klayout.db as db
first, second = db.Layout(), db.Layout()
first.read(sys.argv[1])
second.read(sys.argv[2])
print("same" if db.LayoutDiff().compare(first, second, 0) else "differs")
PY
)
    case $verdict in
        same) echo "PASS determinism/$style" ;;
        differs) echo "FAIL determinism/$style: the GDS of two builds differs in content" ;;
        *) echo "FAIL determinism/$style: GDS comparison did not run (${verdict##*$'\n'})" ;;
    esac
}

# ----------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------

# The plain slice at tt on two grid points, once from its extracted
# netlist on one job and once from a relabelled and shuffled copy on two.
# Magic's extraction differs from run to run in just that way.
liberty() {
    local cell=bdrv_slice_plain source=$repo/build/extracted run jobs
    for netlist in $cell bdrv_bias; do
        if [ ! -r "$source/$netlist.spice" ]; then
            echo "FAIL determinism/liberty: $source/$netlist.spice is missing (make characterise extracts it)"
            return
        fi
    done
    mkdir -p "$work/1/netlists" "$work/2/netlists"
    cp "$source/$cell.spice" "$source/bdrv_bias.spice" "$work/1/netlists/"
    cat > "$work/relabel.tcl" <<EOF
set argv [list {$repo} {$work}]
source {$repo/tests/char_case.tcl}
foreach netlist {$cell bdrv_bias} seed {7 11} {
    set text [read_text [file join {$source} \$netlist.spice]]
    write_file [file join {$work/2/netlists} \$netlist.spice] [relabelled \$text \$seed]
}
EOF
    if ! tclsh "$work/relabel.tcl" > "$work/relabel.log" 2>&1 < /dev/null; then
        echo "FAIL determinism/liberty: relabelling failed ($(head -n 1 "$work/relabel.log"))"
        return
    fi
    if cmp -s "$work/1/netlists/$cell.spice" "$work/2/netlists/$cell.spice"; then
        echo "FAIL determinism/liberty: the relabelled netlist equals the extracted one"
        return
    fi

    for run in 1 2; do
        jobs=$run
        if ! timeout 300 tclsh "$repo/char/characterise.tcl" -limits "$repo/signoff/bdrv.limits.toml" \
                -netlists "$work/$run/netlists" -lef "$repo/lef" -work "$work/$run/runs" \
                -out "$work/$run/lib" -jobs "$jobs" -cells $cell -corners tt \
                -slews "50e-12 1.2e-9" -loads 0.5e-12 > "$work/$run.log" 2>&1 < /dev/null; then
            echo "FAIL determinism/liberty: characterisation $run failed ($(tail -n 1 "$work/$run.log"))"
            return
        fi
    done
    for run in 1 2; do
        if [ ! -s "$work/$run/lib/bdrv_tt_1p2V_3p3V_27C.lib" ]; then
            echo "FAIL determinism/liberty: characterisation $run wrote no Liberty"
            return
        fi
    done
    if ! cmp -s "$work/1/lib/bdrv_tt_1p2V_3p3V_27C.lib" "$work/2/lib/bdrv_tt_1p2V_3p3V_27C.lib"; then
        echo "FAIL determinism/liberty: the Liberty of two characterisations differs" \
             "($(diff "$work/1/lib/bdrv_tt_1p2V_3p3V_27C.lib" "$work/2/lib/bdrv_tt_1p2V_3p3V_27C.lib" | grep -c '^<') lines)"
        return
    fi
    echo "PASS determinism/liberty"
}

case $kind in
    liberty) liberty ;;
    *) slice_views "$kind" ;;
esac
