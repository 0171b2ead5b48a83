# ======================================================================
# cases_lib.sh           Case files and case runner of the check tests
# ======================================================================

# Sourced by the test scripts of the checks. The functions read the
# script's settings (cases, work_root, python, timeout_seconds, keys,
# kit_tech) and call its run_case.

# ----------------------------------------------------------------------
# Case files
# ----------------------------------------------------------------------

# Every value of one key, one a line
case_values() {
    awk -v key="$2" '
        /^[[:space:]]*(#|$)/ { next }
        {
            name = $1
            sub(/:$/, "", name)
            if (name != key) next
            sub(/^[^:]*:[[:space:]]*/, "")
            sub(/[[:space:]]+$/, "")
            print
        }
    ' "$1"
}

# Lines that are neither comments nor one of the known keys
unparsed_lines() {
    awk -v keys="^($keys):" '
        /^[[:space:]]*(#|$)/ { next }
        $1 !~ keys { printf "line %d unparsed; ", NR }
    ' "$1"
}

# ----------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------

# A copy of the kit's technology file through an awk program, in the
# case folder. A copy that lost no line would test the kit's own file.
tech_copy() {
    local dir=$1 kind=$2 program=$3
    awk "$program" "$kit_tech" > "$dir/$kind.tech" \
        && [ "$(wc -l < "$dir/$kind.tech")" -lt "$(wc -l < "$kit_tech")" ] \
        && echo "$dir/$kind.tech"
}

# Run a fixture script of the case folder into the case's work folder
fixture_script() {
    local dir=$1 output=$2 words
    read -r -a words <<< "$3"
    (cd "$cases" && timeout "$timeout_seconds" "$python" -B "${words[0]}" "$output" \
        "${words[@]:1}" >> "$dir/fixture.log" 2>&1 < /dev/null)
}

# ----------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------

# Exit status of a run against the statuses the case allows; prints the
# problem, or nothing
status_problem() {
    local status=$1 statuses=$2 out=$3 what=$4
    if [ "$status" -eq 124 ]; then
        echo "the $what timed out after $timeout_seconds s"
    elif [[ " $statuses " != *" $status "* ]]; then
        echo "exit $status, expected $statuses ($(tail -n 1 "$out"))"
    fi
}

# ----------------------------------------------------------------------
# Runner
# ----------------------------------------------------------------------

require_python() {
    if [ ! -x "$python" ] && ! command -v "$python" > /dev/null; then
        echo "FAIL $1/setup: no Python at $python"
        return 1
    fi
}

require_kit_tech() {
    if [ ! -f "$kit_tech" ]; then
        echo "FAIL $1/setup: no kit technology file at $kit_tech"
        return 1
    fi
}

# Cases run in parallel, each into its own result file, which are then
# printed in name order.
run_cases() {
    local group=$1 file name jobs
    local -a names=()
    jobs=$(nproc)
    for file in "$cases"/*; do
        case $file in
            *.py) continue ;;
        esac
        [ -f "$file" ] && names+=("$(basename "$file")")
    done
    if [ "${#names[@]}" -eq 0 ]; then
        echo "FAIL $group/setup: no cases under tests/cases/$group"
        return 0
    fi

    for name in "${names[@]}"; do
        run_case "$name" > "$work_root/$name.result" &
        while [ "$(jobs -rp | wc -l)" -ge "$jobs" ]; do
            wait -n
        done
    done
    wait

    for name in "${names[@]}"; do
        if [ -s "$work_root/$name.result" ]; then
            head -n 1 "$work_root/$name.result"
        else
            echo "FAIL $group/$name: the case gave no result"
        fi
    done
}

# ----------------------------------------------------------------------
# Bench figures
# ----------------------------------------------------------------------

# Every value that a run printed for FIGURE in FILE, one a line, with
# the blanks removed
printed_values() {
    local file=$1 figure=$2 line value
    while IFS= read -r line; do
        value=${line#*=}
        echo "${value//[[:space:]]/}"
    done < <(grep -E "^[[:space:]]*$figure[[:space:]]*=" "$file" || true)
}

# The first of the values that reads as a number, nan or inf, which a
# case that expects no figure must not print; status 1 when there is one.
# Reads the script's number.
garbled_figure() {
    local value
    for value in "$@"; do
        if [[ $value =~ $number ]] || [[ ${value,,} =~ ^[+-]?(nan|inf) ]]; then
            echo "$value"
            return 1
        fi
    done
}

# The one number that a run printed for a figure. Otherwise prints the
# FAIL line of NAME/FIGURE and returns 1. Reads the script's number.
single_figure() {
    local name=$1 figure=$2 status=$3 error=$4
    shift 4
    if [ "$status" -ne 0 ]; then
        echo "FAIL $name/$figure: ngspice exited $status ($error)"
        return 1
    fi
    if [ "$#" -ne 1 ]; then
        echo "FAIL $name/$figure: $# $figure lines, exactly one expected ($error)"
        return 1
    fi
    if ! [[ $1 =~ $number ]]; then
        echo "FAIL $name/$figure: $figure = $1 is no number"
        return 1
    fi
    echo "$1"
}

# One figure of a run: its single value against the stand-in's, scaled,
# or no value at all where none is expected. What is wrong goes to
# figure_problem, which stays empty for a good figure. Reads the
# script's number and the run's run_status and run_error.
judge_figure() {
    local figure=$1 source=$2 tolerance=$3 scale=$4 run=$5
    local value expected values=()
    figure_problem=""

    mapfile -t values < <(printed_values "$run/stdout" "$figure")

    if [ "$source" = none ]; then
        if ! value=$(garbled_figure "${values[@]}"); then
            figure_problem="garbled input still gave $figure = $value"
        fi
        return
    fi

    if [ "$run_status" -ne 0 ]; then
        figure_problem="ngspice exited $run_status ($run_error)"
        return
    fi
    if [ "${#values[@]}" -ne 1 ]; then
        figure_problem="${#values[@]} $figure lines, exactly one expected"
        return
    fi
    value=${values[0]}
    if ! [[ $value =~ $number ]]; then
        figure_problem="$figure = $value is no number"
        return
    fi

    expected=$(awk -v source="$source" -v scale="$scale" \
        'BEGIN { split(scale, part, "/"); factor = part[1] / (part[2] == "" ? 1 : part[2]); printf "%.6f", source * factor }')
    if ! awk -v got="$value" -v want="$expected" -v tolerance="$tolerance" \
        'BEGIN { difference = got - want; exit !(difference <= tolerance && -difference <= tolerance) }'; then
        figure_problem="$figure = $value, expected $expected within $tolerance"
    fi
}

# DECK with its title, the supply parameters and the stand-in netlists
# NETLIST... in RUN/deck.sp, and ngspice on it. A run that gives nothing
# to measure leaves its reason in run_problem; else run_status and
# run_error describe how ngspice ended. Reads the script's
# timeout_seconds.
run_standin_deck() {
    local run=$1 deck=$2 vdd=$3 iovdd=$4 title
    shift 4
    run_problem=""
    title=$(head -n 1 "$deck")
    {
        printf '%s\n' "$title"
        printf '.param vdd=%s iovdd=%s\n' "$vdd" "$iovdd"
        cat "$@"
        tail -n +2 "$deck"
    } > "$run/deck.sp"

    # ngspice reads .spiceinit from HOME and the working folder, so both
    # point at the empty run folder.
    (cd "$run" && HOME=$run OMP_NUM_THREADS=1 \
        timeout "$timeout_seconds" ngspice -b deck.sp > stdout 2> stderr < /dev/null)
    run_status=$?
    run_error=$(grep -m 1 -i 'error' "$run/stderr" || tail -n 1 "$run/stderr")
    [ -n "$run_error" ] || run_error="stderr empty"

    if [ "$run_status" -eq 124 ]; then
        run_problem="ngspice timed out after $timeout_seconds s"
    elif [ "$run_status" -gt 1 ]; then
        run_problem="ngspice exited $run_status ($run_error)"
    elif ! grep -q -x -F "Circuit: $title" "$run/stdout"; then
        run_problem="ngspice did not read the deck (exit $run_status, $run_error)"
    fi
    [ -z "$run_problem" ]
}
