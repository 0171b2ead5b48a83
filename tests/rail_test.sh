#!/bin/bash
# ======================================================================
# rail_test.sh           Fixture and library cases of the rail check
# ======================================================================
set -u

repo=$(cd "$(dirname "$0")/.." && pwd)
cases=$repo/tests/cases/rail
check=$repo/checks/rail.py
python=${PYTHON_EXE:-/opt/eda/bin/python3}
work_root=${1:-$(mktemp -d "${TMPDIR:-/tmp}/bdrv-rail.XXXXXX")}
mkdir -p "$work_root" || exit 1
. "$repo/tests/cases_lib.sh" || exit 1

timeout_seconds=60

keys='lef|options|status|finding|message'

# ----------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------

# Path of the case's LEF number k: a fixture, a committed LEF, a missing
# file or a directory
case_lef() {
    local dir=$1 k=$2 kind words
    read -r -a words <<< "$3"
    kind=${words[0]:-}
    case $kind in
        fixture)
            fixture_script "$dir" "$dir/cell_$k.lef" "slice_lef.py ${words[*]:1}" || return 1
            [ -f "$dir/cell_$k.lef" ] || return 1
            echo "$dir/cell_$k.lef"
            ;;
        repo)
            [ "${#words[@]}" -eq 2 ] && [ -f "$repo/${words[1]}" ] || return 1
            echo "$repo/${words[1]}"
            ;;
        missing)
            echo "$dir/missing_$k.lef"
            ;;
        directory)
            mkdir -p "$dir/directory_$k.lef" && echo "$dir/directory_$k.lef"
            ;;
        *)
            return 1
            ;;
    esac
}

# ----------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------

# Whole output against the exit status and the case's expectations
judge_output() {
    local out=$1 status=$2 message=$3 last count
    shift 3
    local -a expected=("$@") printed
    mapfile -t printed < "$out"
    count=${#printed[@]}
    last=${printed[count - 1]:-}

    case $status in
        0)
            [ "$count" -eq 1 ] && [ "$last" = "rail: PASS" ] \
                || echo "exit 0 but output '${printed[*]}'"
            ;;
        1)
            if [ "$last" != "rail: FAIL (${#expected[@]} findings)" ]; then
                echo "last line '$last', expected ${#expected[@]} findings"
                return
            fi
            if [ "$count" -ne $((${#expected[@]} + 1)) ]; then
                echo "$((count - 1)) lines before the verdict, expected ${#expected[@]}"
                return
            fi
            for ((k = 0; k < ${#expected[@]}; k++)); do
                if [ "${printed[k]:-}" != "${expected[k]}" ]; then
                    echo "finding $((k + 1)) '${printed[k]:-}', expected '${expected[k]}'"
                    return
                fi
            done
            ;;
        2)
            if [ "$count" -ne 1 ]; then
                echo "an error after $((count - 1)) other lines"
                return
            fi
            case $last in
                "rail: ERROR "*"$message"*) ;;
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
    local options statuses message status problem path k
    local -a lef_specs expected_findings option_words paths=()
    mkdir -p "$dir"

    problem=$(unparsed_lines "$file")
    if [ -n "$problem" ]; then
        echo "FAIL rail/$name: ${problem%; }"
        return
    fi
    options=$(case_values "$file" options)
    statuses=$(case_values "$file" status)
    message=$(case_values "$file" message)
    mapfile -t lef_specs < <(case_values "$file" lef)
    mapfile -t expected_findings < <(case_values "$file" finding)

    if [ -z "$statuses" ] || [ "${#lef_specs[@]}" -eq 0 ]; then
        echo "FAIL rail/$name: the case gives no status or no lef"
        return
    fi
    if [ "$statuses" = 2 ] && [ -z "$message" ]; then
        echo "FAIL rail/$name: an error case needs a message"
        return
    fi

    # Inputs
    for ((k = 0; k < ${#lef_specs[@]}; k++)); do
        if ! path=$(case_lef "$dir" "$((k + 1))" "${lef_specs[k]}"); then
            echo "FAIL rail/$name: no LEF for '${lef_specs[k]}' (see $dir)"
            return
        fi
        paths+=("$path")
    done

    # Check
    read -r -a option_words <<< "$options"
    timeout "$timeout_seconds" "$python" "$check" "${paths[@]}" "${option_words[@]}" \
        > "$dir/check.out" 2> "$dir/check.err" < /dev/null
    status=$?
    problem=$(status_problem "$status" "$statuses" "$dir/check.out" check)
    if [ -n "$problem" ]; then
        echo "FAIL rail/$name: $problem"
        return
    fi
    problem=$(judge_output "$dir/check.out" "$status" "$message" "${expected_findings[@]}")
    if [ -n "$problem" ]; then
        echo "FAIL rail/$name: $problem"
        return
    fi

    echo "PASS rail/$name"
}

# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

require_python rail || exit 0
run_cases rail
