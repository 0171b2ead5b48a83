#!/bin/bash
# ======================================================================
# bench_kit.sh           Kit bench figures and its planted faults
# ======================================================================
set -eu

repo=$(cd "$(dirname "$0")/.." && pwd)
. "$repo/tests/cases_lib.sh"
cases=$repo/tests/cases/kit
deck=$repo/benches/kit_tx.sp
work_root=${1:-$(mktemp -d "${TMPDIR:-/tmp}/bdrv-kit.XXXXXX")}
mkdir -p "$work_root"

timeout_seconds=180
figures=(swing_v delay_ns current_ma rate_mbps short_ma vos_step_mv vod_step_mv)

# ----------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------

# The deck as written runs first, then each planted fault of
# tests/cases/kit, which is a sed script applied to the deck.
kinds=(as_written no_complement swapped_pads garbled_cell missing_netlist)

# Expected figures at tt, 27 C: value and tolerance, "max" or "min" and a
# bound, none where no figure may come out, or - where the figure is not
# checked. Both kit cells are alike, so the pair steps by no more than
# the solver's residue; driven alike, both pads move together.
declare -A expected=(
    [as_written/swing_v]="1.204 0.005"
    [as_written/delay_ns]="1.016 0.02"
    [as_written/current_ma]="11.985 0.05"
    [as_written/rate_mbps]="800 0.5"
    [as_written/short_ma]="15.93 0.1"
    [as_written/vos_step_mv]="max 0.5"
    [as_written/vod_step_mv]="max 0.5"
    [no_complement/swing_v]="max 0.001"
    [no_complement/rate_mbps]="0 0.5"
    [no_complement/vos_step_mv]="min 1000"
    [no_complement/vod_step_mv]="max 0.5"
    [swapped_pads/swing_v]="-1.204 0.005"
    [swapped_pads/rate_mbps]="0 0.5"
    [swapped_pads/vos_step_mv]="max 0.5"
    [swapped_pads/vod_step_mv]="max 0.5"
    [garbled_cell/swing_v]=none
    [garbled_cell/delay_ns]=none
    [garbled_cell/current_ma]=none
    [garbled_cell/rate_mbps]=none
    [garbled_cell/short_ma]=none
    [garbled_cell/vos_step_mv]=none
    [garbled_cell/vod_step_mv]=none
    [missing_netlist/swing_v]=none
    [missing_netlist/delay_ns]=none
    [missing_netlist/current_ma]=none
    [missing_netlist/rate_mbps]=none
    [missing_netlist/short_ma]=none
    [missing_netlist/vos_step_mv]=none
    [missing_netlist/vod_step_mv]=none
)

number='^[+-]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][+-]?[0-9]+)?$'

# ----------------------------------------------------------------------
# Run folder
# ----------------------------------------------------------------------

# signoff writes header.spice and cells.spice into the run folder of a
# command bench. The header is written here as signoff writes it at tt,
# 27 C, and the cells are the ideal stand-ins of the bias cell and
# termination.
write_run_folder() {
    local run=$1 models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models osdi
    {
        echo ".lib $models/cornerMOSlv.lib mos_tt"
        echo ".lib $models/cornerMOShv.lib mos_tt"
        echo ".lib $models/cornerRES.lib res_typ"
        echo ".lib $models/cornerCAP.lib cap_typ"
        echo ".lib $models/cornerHBT.lib hbt_typ"
        echo ".lib $models/cornerDIO.lib dio_tt"
        echo ".include $models/sg13g2_bondpad.lib"
        echo ".option seed=1 num_threads=1"
        echo ".temp 27"
        echo ".param vdd=1.2"
        echo ".param iovdd=3.3"
    } > "$run/header.spice"
    cp "$repo/tests/cases/blocks_standin.sp" "$run/cells.spice"

    {
        echo "set num_threads=1"
        echo "set ng_nomodcheck"
        echo "set norefvalue"
        echo "set numdgt=10"
        for osdi in "$PDK_ROOT"/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi; do
            echo "osdi $osdi"
        done
    } > "$run/.spiceinit"
}

# ----------------------------------------------------------------------
# One case
# ----------------------------------------------------------------------

run_case() {
    local kind=$1
    local name=kit/$kind
    local run=$work_root/$kind
    local script=$cases/$kind.sed
    local status=0 error figure

    [ -f "$deck" ] || { echo "FAIL $name: benches/kit_tx.sp is missing"; return; }
    [ -n "${PDK_ROOT:-}" ] || { echo "FAIL $name: PDK_ROOT is not set"; return; }
    [ -d "$PDK_ROOT/ihp-sg13g2" ] || { echo "FAIL $name: no ihp-sg13g2 under $PDK_ROOT"; return; }
    command -v ngspice > /dev/null || { echo "FAIL $name: ngspice not found"; return; }
    command -v timeout > /dev/null || { echo "FAIL $name: timeout not found"; return; }

    rm -rf "$run"
    mkdir -p "$run"
    write_run_folder "$run"

    # Planted deck
    if [ "$kind" = as_written ]; then
        cp "$deck" "$run/kit_tx.sp"
    else
        [ -f "$script" ] || { echo "FAIL $name: tests/cases/kit/$kind.sed is missing"; return; }
        sed -f "$script" "$deck" > "$run/kit_tx.sp"
        if cmp -s "$deck" "$run/kit_tx.sp"; then
            echo "FAIL $name: tests/cases/kit/$kind.sed no longer changes benches/kit_tx.sp"
            return
        fi
    fi

    # ngspice reads .spiceinit from HOME and the working folder, so both
    # point at the run folder.
    (cd "$run" && HOME=$run SPICE_USERINIT_DIR=$run OMP_NUM_THREADS=1 \
        timeout "$timeout_seconds" ngspice -b kit_tx.sp > stdout 2> stderr < /dev/null) || status=$?
    error=$(grep -h -m 1 -i 'error' "$run/stdout" "$run/stderr" | head -n 1 || true)
    [ -n "$error" ] || error="no error printed"

    if [ "$status" -eq 124 ]; then
        echo "FAIL $name: ngspice timed out after $timeout_seconds s"
        return
    fi

    for figure in "${figures[@]}"; do
        check_figure "$name" "$figure" "${expected[$kind/$figure]:--}" "$run" "$status" "$error"
    done
}

# One figure of a run against its expectation
check_figure() {
    local name=$1 figure=$2 want=$3 run=$4 status=$5 error=$6
    local value values=() target tolerance
    if [ "$want" = - ]; then
        return
    fi

    mapfile -t values < <(printed_values "$run/stdout" "$figure")

    if [ "$want" = none ]; then
        for value in "${values[@]}"; do
            if [[ $value =~ $number ]]; then
                echo "FAIL $name/$figure: planted fault still gave $figure = $value"
                return
            fi
        done
        if [ "$status" -eq 0 ] && [ "$error" = "no error printed" ]; then
            echo "FAIL $name/$figure: ngspice neither failed nor printed an error"
            return
        fi
        echo "PASS $name/$figure"
        return
    fi

    if ! value=$(single_figure "$name" "$figure" "$status" "$error" "${values[@]}"); then
        echo "$value"
        return
    fi

    read -r target tolerance <<< "$want"
    if [ "$target" = max ]; then
        if awk -v got="$value" -v bound="$tolerance" 'BEGIN { exit !(got <= bound) }'; then
            echo "PASS $name/$figure"
        else
            echo "FAIL $name/$figure: $figure = $value, expected at most $tolerance"
        fi
        return
    fi
    if [ "$target" = min ]; then
        if awk -v got="$value" -v bound="$tolerance" 'BEGIN { exit !(got >= bound) }'; then
            echo "PASS $name/$figure"
        else
            echo "FAIL $name/$figure: $figure = $value, expected at least $tolerance"
        fi
        return
    fi
    if awk -v got="$value" -v want="$target" -v tolerance="$tolerance" \
        'BEGIN { difference = got - want; exit !(difference <= tolerance && -difference <= tolerance) }'; then
        echo "PASS $name/$figure"
    else
        echo "FAIL $name/$figure: $figure = $value, expected $target within $tolerance"
    fi
}

# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

for kind in "${kinds[@]}"; do
    run_case "$kind"
done

# A planted deck that no case reads would pass unnoticed
for script in "$cases"/*; do
    [ -e "$script" ] || continue
    file=$(basename "$script")
    known=no
    for kind in "${kinds[@]}"; do
        if [ "$file" = "$kind.sed" ]; then
            known=yes
        fi
    done
    [ "$known" = yes ] || echo "FAIL kit/${file%.*}: tests/cases/kit/$file belongs to no case"
done
exit 0
