#!/bin/bash
# ======================================================================
# bench_tx.sh            Swing, delay and current of the tx benches
# ======================================================================
set -u

repo=$(cd "$(dirname "$0")/.." && pwd)
cases=$repo/tests/cases/bench
work_root=${1:-$(mktemp -d "${TMPDIR:-/tmp}/bdrv-bench.XXXXXX")}
mkdir -p "$work_root" || exit 1

timeout_seconds=60
swing_tolerance=0.001
delay_tolerance=0.02
current_tolerance=0.01
vdd=1.2
iovdd=3.3

# The stand-ins drive each pad through 1 ohm into the 50 ohm arms of
# the standard load, so every level reaches the pads scaled by 100/102.
load_ohms=100
series_ohms=1

# Over the 80 ns burst D is high for half of the time, each ramp counting
# half to either level, and it passes 8 edges.
burst_ns=80
burst_high=0.5
burst_edges=8

# ----------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------

styles=(plain island typea typeb)
kinds=(high_larger low_larger stuck swapped missing_port no_cell fall_later rise_later edge_charge)

# Swing of the stand-in sources (V), or none where no figure may come out
declare -A source_swing=(
    [high_larger]=0.8
    [low_larger]=0.8
    [stuck]=-1.0
    [swapped]=-1.0
    [missing_port]=none
    [no_cell]=none
    [fall_later]=1.0
    [rise_later]=1.0
    [edge_charge]=1.0
)

# Delay of the stand-ins (ns), none where no figure may come out, and -
# where the stand-in sets no delay of its own
declare -A source_delay=(
    [high_larger]=-
    [low_larger]=-
    [stuck]=none
    [swapped]=20.0
    [missing_port]=none
    [no_cell]=none
    [fall_later]=1.1
    [rise_later]=1.1
    [edge_charge]=-
)

# IOVDD current of the stand-ins at D high and at D low (mA), or none
# where no figure may come out
declare -A source_current=(
    [high_larger]="7.0 3.0"
    [low_larger]="3.0 9.0"
    [stuck]="4.0 4.0"
    [swapped]="6.0 2.0"
    [missing_port]=none
    [no_cell]=none
    [fall_later]="5.0 3.0"
    [rise_later]="3.0 5.0"
    [edge_charge]="2.0 2.0"
)

# Capacitance that the stand-ins charge from IOVDD through every swing of
# D (pF)
declare -A source_edge_pf=(
    [edge_charge]=20
)

number='^[+-]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][+-]?[0-9]+)?$'

# ----------------------------------------------------------------------
# One case
# ----------------------------------------------------------------------

run_case() {
    local style=$1 kind=$2
    local name=bench/${style}_$kind
    local deck=$repo/benches/tx_$style.sp
    local standin=$cases/${style}_$kind.sp
    local run=$work_root/${style}_$kind
    local title status line value expected error values=()

    [ -f "$standin" ] || { echo "FAIL $name: tests/cases/bench/${style}_$kind.sp is missing"; return; }
    [ -f "$deck" ] || { echo "FAIL $name: benches/tx_$style.sp is missing"; return; }
    command -v ngspice > /dev/null || { echo "FAIL $name: ngspice not found"; return; }
    command -v timeout > /dev/null || { echo "FAIL $name: timeout not found"; return; }

    # signoff drops a deck's own models and cells, which this test does not mimic
    if grep -q -i -E '^[[:space:]]*([.](lib|inc|include|model)[[:space:]]|[.]subckt[[:space:]]+bdrv_)' "$deck"; then
        echo "FAIL $name: benches/tx_$style.sp holds its own models or cells"
        return
    fi

    # Test deck
    rm -rf "$run"
    mkdir -p "$run" || { echo "FAIL $name: cannot make $run"; return; }
    title=$(head -n 1 "$deck")
    {
        printf '%s\n' "$title"
        printf '.param vdd=%s iovdd=%s\n' "$vdd" "$iovdd"
        cat "$standin"
        tail -n +2 "$deck"
    } > "$run/deck.sp"

    # ngspice reads .spiceinit from HOME and the working folder, so both
    # point at the empty run folder.
    (cd "$run" && HOME=$run OMP_NUM_THREADS=1 \
        timeout "$timeout_seconds" ngspice -b deck.sp > stdout 2> stderr < /dev/null)
    status=$?
    error=$(grep -m 1 -i 'error' "$run/stderr" || tail -n 1 "$run/stderr")
    [ -n "$error" ] || error="stderr empty"

    if [ "$status" -eq 124 ]; then
        echo "FAIL $name: ngspice timed out after $timeout_seconds s"
        return
    fi
    if [ "$status" -gt 1 ]; then
        echo "FAIL $name: ngspice exited $status ($error)"
        return
    fi
    if ! grep -q -x -F "Circuit: $title" "$run/stdout"; then
        echo "FAIL $name: ngspice did not read the deck (exit $status, $error)"
        return
    fi

    check_figure "$name" swing_v "${source_swing[$kind]}" "$swing_tolerance" \
        "$((load_ohms))/$((load_ohms + 2 * series_ohms))" "$run" "$status" "$error"
    check_figure "$name" delay_ns "${source_delay[$kind]}" "$delay_tolerance" 1 \
        "$run" "$status" "$error"
    check_figure "$name" current_ma "$(burst_current "$kind")" "$current_tolerance" 1 \
        "$run" "$status" "$error"
}

# Mean IOVDD current of a stand-in over the burst (mA), or none
burst_current() {
    local kind=$1 high low
    if [ "${source_current[$kind]}" = none ]; then
        echo none
        return
    fi
    read -r high low <<< "${source_current[$kind]}"
    awk -v high="$high" -v low="$low" -v share="$burst_high" -v edges="$burst_edges" \
        -v window="$burst_ns" -v edge_pf="${source_edge_pf[$kind]:-0}" -v vdd="$vdd" \
        'BEGIN { printf "%.6f", low + (high - low) * share + edge_pf * vdd * edges / window }'
}

# One figure of a run: its single value against the stand-in's, scaled,
# or no value at all where none is expected
check_figure() {
    local name=$1 figure=$2 source=$3 tolerance=$4 scale=$5 run=$6 status=$7 error=$8
    local line value expected values=()
    [ "$source" = - ] && return

    while IFS= read -r line; do
        value=${line#*=}
        value=${value//[[:space:]]/}
        values+=("$value")
    done < <(grep -E "^[[:space:]]*$figure[[:space:]]*=" "$run/stdout")

    if [ "$source" = none ]; then
        for value in "${values[@]}"; do
            if [[ $value =~ $number ]] || [[ ${value,,} =~ ^[+-]?(nan|inf) ]]; then
                echo "FAIL $name/$figure: garbled input still gave $figure = $value"
                return
            fi
        done
        echo "PASS $name/$figure"
        return
    fi

    if [ "$status" -ne 0 ]; then
        echo "FAIL $name/$figure: ngspice exited $status ($error)"
        return
    fi
    if [ "${#values[@]}" -ne 1 ]; then
        echo "FAIL $name/$figure: ${#values[@]} $figure lines, exactly one expected"
        return
    fi
    value=${values[0]}
    if ! [[ $value =~ $number ]]; then
        echo "FAIL $name/$figure: $figure = $value is no number"
        return
    fi

    expected=$(awk -v source="$source" -v scale="$scale" \
        'BEGIN { split(scale, part, "/"); factor = part[1] / (part[2] == "" ? 1 : part[2]); printf "%.6f", source * factor }')
    if awk -v got="$value" -v want="$expected" -v tolerance="$tolerance" \
        'BEGIN { difference = got - want; exit !(difference <= tolerance && -difference <= tolerance) }'; then
        echo "PASS $name/$figure"
    else
        echo "FAIL $name/$figure: $figure = $value, expected $expected within $tolerance"
    fi
}

# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

for style in "${styles[@]}"; do
    for kind in "${kinds[@]}"; do
        run_case "$style" "$kind"
    done
done

# A stand-in that no case reads would pass unnoticed
for standin in "$cases"/*; do
    [ -e "$standin" ] || continue
    file=$(basename "$standin")
    stem=${file%.sp}
    known=no
    for style in "${styles[@]}"; do
        for kind in "${kinds[@]}"; do
            [ "$file" = "${style}_$kind.sp" ] && known=yes
        done
    done
    [ "$known" = yes ] || echo "FAIL bench/$stem: tests/cases/bench/$file belongs to no case"
done
exit 0
