#!/bin/bash
# ======================================================================
# current_check.sh       Fixture and slice cases of the current check
# ======================================================================
set -u

repo=$(cd "$(dirname "$0")/.." && pwd)
cases=$repo/tests/cases/current
check=$repo/checks/current.py
python=${PYTHON_EXE:-/opt/eda/bin/python3}
kit_tech=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech
work_root=${1:-$(mktemp -d "${TMPDIR:-/tmp}/bdrv-current.XXXXXX")}
mkdir -p "$work_root" || exit 1
. "$repo/tests/cases_lib.sh" || exit 1

timeout_seconds=60
build_timeout_seconds=300
default_tolerance=0.01
limit_tolerance=0.0005

keys='fixture|options|tech|slice|status|over|message|tolerance|row|match'

# ----------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------

# The kit's technology file, or a broken copy of it in the case folder
tech_file() {
    local kind=$1 dir=$2
    case $kind in
        kit)
            echo "$kit_tech"
            ;;
        missing)
            echo "$dir/none.tech"
            ;;
        directory)
            mkdir -p "$dir/tech.d" && echo "$dir/tech.d"
            ;;
        no_typical)
            tech_copy "$dir" no_typical \
                '$1 == "variants" { typical = ($2 == "(),(lvs)") } !typical'
            ;;
        no_via1)
            tech_copy "$dir" no_via1 \
                '$1 == "variants" { typical = ($2 == "(),(lvs)") }
                 !(typical && $1 == "contact" && $2 == "via1")'
            ;;
        no_rppd)
            tech_copy "$dir" no_rppd '!($1 == "resist" && $2 == "pres/active")'
            ;;
        *)
            return 1
            ;;
    esac
}

# Layout of a case: a fixture script's GDS, a built slice, or none
case_gds() {
    local dir=$1 fixture=$2 slice=$3
    if [ -n "$slice" ]; then
        (cd "$repo" && timeout "$build_timeout_seconds" make -s slice STYLE="$slice" \
            BUILD="$dir/build" > "$dir/build.log" 2>&1 < /dev/null) || return 1
        echo "$dir/build/gds/bdrv_slice_$slice.gds"
    elif [ "$fixture" = none ]; then
        echo "$dir/missing.gds"
    else
        fixture_script "$dir" "$dir/fixture.gds" "$fixture" || return 1
        echo "$dir/fixture.gds"
    fi
}

# ----------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------

# Table rows of the check: net layer x0 y0 x1 y1 size unit current limit
# ratio case
table_rows() {
    awk '/^net / { inside = 1; next } /^current: / { inside = 0 } inside' "$1"
}

# The printed row with the net, layer and size of one expected row,
# wherever it stands in the table
matching_row() {
    local expected=$1 printed
    local -a e p
    read -r -a e <<< "$expected"
    shift
    for printed in "$@"; do
        read -r -a p <<< "$printed"
        if [ "${p[0]:-}" = "${e[0]}" ] && [ "${p[1]:-}" = "${e[1]}" ] \
            && [ "${p[6]:-}" = "${e[2]}" ] && [ "${p[7]:-}" = "${e[3]}" ]; then
            echo "$printed"
            return 0
        fi
    done
    return 1
}

# One expected row (net layer size unit current limit) against one
# printed row; prints the difference, or nothing
compare_row() {
    awk -v expected="$1" -v printed="$2" -v tolerance="$3" -v limit_tolerance="$limit_tolerance" '
        function away(a, b) { return a > b ? a - b : b - a }
        BEGIN {
            split(expected, e, " ")
            if (split(printed, p, " ") < 12) {
                print "row \"" printed "\" is short"
                exit
            }
            if (p[1] != e[1] || p[2] != e[2] || p[7] != e[3] || p[8] != e[4])
                print "row " p[1] " " p[2] " " p[7] " " p[8] ", expected " e[1] " " e[2] " " e[3] " " e[4]
            else if (away(p[9], e[5]) > tolerance * e[5])
                print e[1] " " e[2] " " e[3] " " e[4] " carries " p[9] " mA, expected " e[5]
            else if (away(p[10], e[6]) > limit_tolerance)
                print e[1] " " e[2] " " e[3] " " e[4] " limit " p[10] " mA, expected " e[6]
        }
    '
}

# Verdict line against the exit status and the case's expectations
judge_verdict() {
    local status=$1 last=$2 over=$3 message=$4 count
    case $status in
        0)
            [ "$last" = "current: PASS" ] || echo "exit 0 but last line '$last'"
            ;;
        1)
            if [[ $last =~ ^current:\ FAIL\ \(([0-9]+)\ conductors\ over\ their\ limit\)$ ]]; then
                count=${BASH_REMATCH[1]}
                [ -z "$over" ] || [ "$count" = "$over" ] \
                    || echo "$count conductors over their limit, expected $over"
            else
                echo "exit 1 but last line '$last'"
            fi
            ;;
        2)
            case $last in
                "current: ERROR "*"$message"*) ;;
                *) echo "last line '$last', expected an error naming '$message'" ;;
            esac
            ;;
    esac
}

# ----------------------------------------------------------------------
# One case
# ----------------------------------------------------------------------

run_case() {
    local name=$1 file=$cases/$1 dir=$work_root/$1
    local fixture options tech slice statuses over message tolerance
    local gds tech_path status last problem expected printed
    local -a option_words expected_rows matched_rows printed_rows
    mkdir -p "$dir"

    problem=$(unparsed_lines "$file")
    if [ -n "$problem" ]; then
        echo "FAIL current/$name: ${problem%; }"
        return
    fi
    fixture=$(case_values "$file" fixture)
    options=$(case_values "$file" options)
    tech=$(case_values "$file" tech)
    slice=$(case_values "$file" slice)
    statuses=$(case_values "$file" status)
    over=$(case_values "$file" over)
    message=$(case_values "$file" message)
    tolerance=$(case_values "$file" tolerance)
    mapfile -t expected_rows < <(case_values "$file" row)
    mapfile -t matched_rows < <(case_values "$file" match)

    if [ -z "$statuses" ] || { [ -z "$fixture" ] && [ -z "$slice" ]; }; then
        echo "FAIL current/$name: the case gives no status, or neither fixture nor slice"
        return
    fi

    # Inputs
    if ! gds=$(case_gds "$dir" "$fixture" "$slice"); then
        echo "FAIL current/$name: the layout was not written (see $dir)"
        return
    fi
    if ! tech_path=$(tech_file "${tech:-kit}" "$dir"); then
        echo "FAIL current/$name: no technology file of kind '${tech:-kit}'"
        return
    fi

    # Check
    read -r -a option_words <<< "$options"
    timeout "$timeout_seconds" "$python" "$check" "$gds" --tech "$tech_path" \
        "${option_words[@]}" > "$dir/check.out" 2> "$dir/check.err" < /dev/null
    status=$?
    problem=$(status_problem "$status" "$statuses" "$dir/check.out" check)
    if [ -n "$problem" ]; then
        echo "FAIL current/$name: $problem"
        return
    fi
    last=$(tail -n 1 "$dir/check.out")
    problem=$(judge_verdict "$status" "$last" "$over" "$message")
    if [ -n "$problem" ]; then
        echo "FAIL current/$name: $problem"
        return
    fi

    # Table
    mapfile -t printed_rows < <(table_rows "$dir/check.out")
    if [ "$status" -ne 2 ] && [ "${#printed_rows[@]}" -eq 0 ]; then
        echo "FAIL current/$name: the check printed no table"
        return
    fi
    for ((k = 0; k < ${#expected_rows[@]}; k++)); do
        expected=${expected_rows[k]}
        printed=${printed_rows[k]:-}
        if [ -z "$printed" ]; then
            echo "FAIL current/$name: no table row $((k + 1))"
            return
        fi
        problem=$(compare_row "$expected" "$printed" "${tolerance:-$default_tolerance}")
        if [ -n "$problem" ]; then
            echo "FAIL current/$name: $problem"
            return
        fi
    done
    for expected in "${matched_rows[@]}"; do
        if ! printed=$(matching_row "$expected" "${printed_rows[@]}"); then
            echo "FAIL current/$name: no table row for $expected"
            return
        fi
        problem=$(compare_row "$expected" "$printed" "${tolerance:-$default_tolerance}")
        if [ -n "$problem" ]; then
            echo "FAIL current/$name: $problem"
            return
        fi
    done

    echo "PASS current/$name"
}

# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

require_python current || exit 0
require_kit_tech current || exit 0
run_cases current
