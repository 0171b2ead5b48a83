#!/bin/bash
# ======================================================================
# latchup_test.sh        Fixture and library cases of the latch-up check
# ======================================================================
set -u

repo=$(cd "$(dirname "$0")/.." && pwd)
cases=$repo/tests/cases/latchup
check=$repo/checks/latchup.py
python=${PYTHON_EXE:-/opt/eda/bin/python3}
work_root=${1:-$(mktemp -d "${TMPDIR:-/tmp}/bdrv-latchup.XXXXXX")}
mkdir -p "$work_root" || exit 1
. "$repo/tests/cases_lib.sh" || exit 1

timeout_seconds=60
worst_tolerance=0.01

keys='gds|status|findings|line|worst|message'

# ----------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------

# Path of the case's GDS number k: a fixture, the first half of one, a
# built cell, a missing file or a directory
case_gds() {
    local dir=$1 k=$2 kind size words
    read -r -a words <<< "$3"
    kind=${words[0]:-}
    case $kind in
        fixture)
            fixture_script "$dir" "$dir/cell_$k.gds" "${words[*]:1}" || return 1
            [ -f "$dir/cell_$k.gds" ] || return 1
            echo "$dir/cell_$k.gds"
            ;;
        truncated)
            fixture_script "$dir" "$dir/whole_$k.gds" "${words[*]:1}" || return 1
            size=$(stat -c %s "$dir/whole_$k.gds") || return 1
            head -c $((size / 2)) "$dir/whole_$k.gds" > "$dir/cell_$k.gds" || return 1
            echo "$dir/cell_$k.gds"
            ;;
        build)
            [ "${#words[@]}" -eq 2 ] && [ -f "$repo/build/gds/${words[1]}.gds" ] || return 1
            echo "$repo/build/gds/${words[1]}.gds"
            ;;
        missing)
            echo "$dir/missing_$k.gds"
            ;;
        directory)
            mkdir -p "$dir/directory_$k.gds" && echo "$dir/directory_$k.gds"
            ;;
        *)
            return 1
            ;;
    esac
}

# ----------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------

# Whole output against the exit status and the case's expected lines.
# An expected line ending in '*' is matched as a prefix, and {dir}
# stands for the case's work folder.
judge_output() {
    local out=$1 status=$2 message=$3 findings=$4 dir=$5 last count k expected
    shift 5
    local -a lines=("$@") printed
    mapfile -t printed < "$out"
    count=${#printed[@]}
    last=${printed[count - 1]:-}

    # Verdict
    case $status in
        0)
            if [ "$last" != "latchup: PASS" ]; then
                echo "exit 0 but last line '$last'"
                return
            fi
            ;;
        1)
            if [ "$last" != "latchup: FAIL ($findings findings)" ]; then
                echo "last line '$last', expected $findings findings"
                return
            fi
            ;;
        2)
            case $last in
                "latchup: ERROR "*"$message"*) ;;
                *) echo "last line '$last', expected an error naming '$message'" ;;
            esac
            return
            ;;
    esac

    # Lines before the verdict
    [ "${#lines[@]}" -gt 0 ] || return
    if [ "$count" -ne $((${#lines[@]} + 1)) ]; then
        echo "$((count - 1)) lines before the verdict, expected ${#lines[@]}"
        return
    fi
    for ((k = 0; k < ${#lines[@]}; k++)); do
        expected=${lines[k]//\{dir\}/$dir}
        if [[ $expected == *'*' ]]; then
            [[ ${printed[k]} == "${expected%'*'}"* ]] && continue
        else
            [ "${printed[k]}" = "$expected" ] && continue
        fi
        echo "line $((k + 1)) '${printed[k]}', expected '$expected'"
        return
    done
}

# One "CELL RULE VALUE" against the worst figure in the cell's summary
# line
judge_worst() {
    local out=$1 cell rule value summary printed
    read -r cell rule value <<< "$2"
    summary=$(grep -m 1 -F "$cell: " "$out")
    if ! [[ $summary =~ ": $rule worst "([0-9]+\.[0-9]+)" um" ]]; then
        echo "no $rule worst figure of $cell in '$summary'"
        return
    fi
    printed=${BASH_REMATCH[1]}
    awk -v got="$printed" -v want="$value" -v tolerance="$worst_tolerance" \
        'BEGIN { difference = got - want; tolerance += 1e-9; exit !(difference <= tolerance && -difference <= tolerance) }' \
        || echo "$cell $rule worst $printed um, expected $value within $worst_tolerance um"
}

# ----------------------------------------------------------------------
# One case
# ----------------------------------------------------------------------

run_case() {
    local name=$1 file=$cases/$1 dir=$work_root/$1
    local statuses message findings status problem path k worst
    local -a gds_specs lines worsts paths=()
    mkdir -p "$dir"

    problem=$(unparsed_lines "$file")
    if [ -n "$problem" ]; then
        echo "FAIL latchup/$name: ${problem%; }"
        return
    fi
    statuses=$(case_values "$file" status)
    message=$(case_values "$file" message)
    findings=$(case_values "$file" findings)
    mapfile -t gds_specs < <(case_values "$file" gds)
    mapfile -t lines < <(case_values "$file" line)
    mapfile -t worsts < <(case_values "$file" worst)

    if [ -z "$statuses" ] || [ "${#gds_specs[@]}" -eq 0 ]; then
        echo "FAIL latchup/$name: the case gives no status or no gds"
        return
    fi
    if [ "$statuses" = 2 ] && [ -z "$message" ]; then
        echo "FAIL latchup/$name: an error case needs a message"
        return
    fi
    if [ "$statuses" = 1 ] && [ -z "$findings" ]; then
        echo "FAIL latchup/$name: a failing case needs its number of findings"
        return
    fi
    if [ "${#lines[@]}" -eq 0 ] && [ "${#worsts[@]}" -eq 0 ] && [ -z "$message" ]; then
        echo "FAIL latchup/$name: the case expects no line, worst figure or message"
        return
    fi

    # Inputs; a gds of none runs the check without arguments
    if [ "${gds_specs[*]}" != none ]; then
        for ((k = 0; k < ${#gds_specs[@]}; k++)); do
            if ! path=$(case_gds "$dir" "$((k + 1))" "${gds_specs[k]}"); then
                echo "FAIL latchup/$name: no GDS for '${gds_specs[k]}' (see $dir)"
                return
            fi
            paths+=("$path")
        done
    fi

    # Check
    timeout "$timeout_seconds" "$python" "$check" "${paths[@]}" \
        > "$dir/check.out" 2> "$dir/check.err" < /dev/null
    status=$?
    problem=$(status_problem "$status" "$statuses" "$dir/check.out" check)
    if [ -n "$problem" ]; then
        echo "FAIL latchup/$name: $problem"
        return
    fi
    problem=$(judge_output "$dir/check.out" "$status" "$message" "$findings" "$dir" "${lines[@]}")
    if [ -n "$problem" ]; then
        echo "FAIL latchup/$name: $problem"
        return
    fi
    for worst in "${worsts[@]}"; do
        problem=$(judge_worst "$dir/check.out" "$worst")
        if [ -n "$problem" ]; then
            echo "FAIL latchup/$name: $problem"
            return
        fi
    done

    echo "PASS latchup/$name"
}

# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

require_python latchup || exit 0
run_cases latchup
