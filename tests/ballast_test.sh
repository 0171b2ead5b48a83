#!/bin/bash
# ======================================================================
# ballast_test.sh        Fixture and slice cases of the ballast tools
# ======================================================================
set -u

repo=$(cd "$(dirname "$0")/.." && pwd)
cases=$repo/tests/cases/ballast
tool=$repo/checks/ballast.py
python=${PYTHON_EXE:-/opt/eda/bin/python3}
kit_tech=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech
slice_gds=$repo/build/gds/bdrv_slice_island.gds
work_root=${1:-$(mktemp -d "${TMPDIR:-/tmp}/bdrv-ballast.XXXXXX")}
mkdir -p "$work_root" || exit 1
. "$repo/tests/cases_lib.sh" || exit 1

timeout_seconds=60
build_timeout_seconds=300
extract_timeout_seconds=300
tolerance=0.001
percent_tolerance=0.05
doc_date=2000-01-01
doc_commit=fixture

keys='tool|fixture|gds|network|tech|pending|status|message|worst|row|failure|failures'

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
        no_high)
            tech_copy "$dir" no_high '$1 == "variants" { high = ($2 == "(hrhc),(hrlc)") } !high'
            ;;
        no_low_contact)
            tech_copy "$dir" no_low_contact \
                '$1 == "variants" { low = ($2 == "(lrhc),(lrlc)") }
                 !(low && $1 == "contact" && $2 == "alldiffcont")'
            ;;
        *)
            return 1
            ;;
    esac
}

# Layout of a case: a fixture, a truncated fixture, a built slice, the
# repository's build, or none
case_gds() {
    local dir=$1 fixture=$2 kind=$3
    case $kind in
        missing)
            echo "$dir/missing.gds"
            ;;
        built)
            (cd "$repo" && timeout "$build_timeout_seconds" make -s slice STYLE=island \
                BUILD="$dir/build" > "$dir/build.log" 2>&1 < /dev/null) || return 1
            echo "$dir/build/gds/bdrv_slice_island.gds"
            ;;
        repo)
            [ -f "$slice_gds" ] || return 1
            echo "$slice_gds"
            ;;
        truncated)
            fixture_script "$dir" "$dir/whole.gds" "$fixture" || return 1
            head -c 300 "$dir/whole.gds" > "$dir/truncated.gds" || return 1
            echo "$dir/truncated.gds"
            ;;
        "")
            fixture_script "$dir" "$dir/fixture.gds" "$fixture" || return 1
            echo "$dir/fixture.gds"
            ;;
        *)
            return 1
            ;;
    esac
}

# Unreduced network of a report case: a fixture script's, the one that
# signoff's extraction of the repository's build leaves, or none
case_network() {
    local dir=$1 network=$2 unreduced=$1/extract/cells/bdrv_slice_island/rc/flat.res.ext
    case $network in
        missing)
            echo "$dir/missing.res.ext"
            ;;
        extracted)
            (cd "$repo" && timeout "$extract_timeout_seconds" signoff extract signoff/bdrv.toml \
                bdrv_slice_island --out "$dir/extract" --to "$dir/extracted" \
                > "$dir/extract.log" 2>&1 < /dev/null) || return 1
            [ -s "$unreduced" ] || return 1
            echo "$unreduced"
            ;;
        *)
            fixture_script "$dir" "$dir/fixture.res.ext" "$network" || return 1
            echo "$dir/fixture.res.ext"
            ;;
    esac
}

# ----------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------

# Device rows of the report, the device written as its pad alone:
# pad W_finger N_fingers N_islands n_cuts S low typical high strap
# difference verdict to_pad
table_rows() {
    awk '/^cell / { inside = 1; next } /^(ballast report|no strap figure): / { inside = 0 } inside' "$1" \
        | sed -E 's/^[^ ]+ +MNC of the ([^ ]+) half +/\1 /'
}

# One expected row against the printed row of the same pad; prints the
# difference, or nothing
compare_row() {
    awk -v expected="$1" -v printed="$2" -v tolerance="$tolerance" \
        -v percent_tolerance="$percent_tolerance" '
        function away(a, b) { return a > b ? a - b : b - a }
        BEGIN {
            split("pad W_finger N_fingers N_islands n_cuts S low typical high strap difference verdict to_pad", name, " ")
            if (split(expected, e, " ") != 13) { print "expected row has not 13 fields"; exit }
            if (split(printed, p, " ") != 13) { print "printed row \"" printed "\" has not 13 fields"; exit }
            for (k = 1; k <= 13; k++) {
                if (k == 1 || k == 12 || (k >= 3 && k <= 5) || e[k] == "none") bad = p[k] != e[k]
                else if (k == 11) bad = away(p[k], e[k]) > percent_tolerance
                else bad = away(p[k], e[k]) > tolerance * (e[k] < 0 ? -e[k] : e[k])
                if (bad) {
                    print e[1] " " name[k] " " p[k] ", expected " e[k]
                    exit
                }
            }
        }
    '
}

# Last line against the exit status and the case's expectations
judge_verdict() {
    local status=$1 last=$2 prefix=$3 message=$4 worst=$5 failures=$6 named
    case $status in
        0)
            case $last in
                "$prefix: PASS"*) ;;
                *) echo "exit 0 but last line '$last'"; return ;;
            esac
            ;;
        1)
            case $last in
                "$prefix: FAIL ("*) ;;
                *) echo "exit 1 but last line '$last'"; return ;;
            esac
            if [ -n "$failures" ] \
                && ! [[ $last =~ ^"$prefix: FAIL ($failures failure"s?")"$ ]]; then
                echo "last line '$last', expected $failures failures"
                return
            fi
            ;;
        2)
            case $last in
                "$prefix: ERROR "*"$message"*) ;;
                *) echo "last line '$last', expected an error naming '$message'" ;;
            esac
            return
            ;;
    esac

    # The verdict names the worst device first
    if [ -n "$worst" ]; then
        named=${last#*\(}
        named=${named#worst }
        case $named in
            "$worst"*) ;;
            *) echo "last line '$last' does not name $worst first" ;;
        esac
    fi
}

# The document of a finished report run
judge_document() {
    local doc=$1 status=$2 rows=$3
    if [ "$status" -eq 2 ]; then
        [ ! -e "$doc" ] || echo "the report wrote $doc although it could not run"
        return
    fi
    if [ ! -s "$doc" ]; then
        echo "the report wrote no document"
    elif ! grep -q "^Generated by checks/ballast.py report on $doc_date at commit $doc_commit," "$doc"; then
        echo "the document does not say how it was generated"
    elif [ "$(grep -c ' MNC of the [^ ]* half ' "$doc")" -ne "$rows" ]; then
        echo "the document holds not $rows device rows"
    fi
}

# ----------------------------------------------------------------------
# One case
# ----------------------------------------------------------------------

run_case() {
    local name=$1 file=$cases/$1 dir=$work_root/$1
    local tool_name fixture gds_kind netlist_kind tech pending statuses message worst failures
    local gds netlist tech_path status last problem expected printed pad prefix
    local -a expected_rows printed_rows expected_failures command
    mkdir -p "$dir"

    problem=$(unparsed_lines "$file")
    if [ -n "$problem" ]; then
        echo "FAIL ballast/$name: ${problem%; }"
        return
    fi
    tool_name=$(case_values "$file" tool)
    fixture=$(case_values "$file" fixture)
    gds_kind=$(case_values "$file" gds)
    netlist_kind=$(case_values "$file" network)
    tech=$(case_values "$file" tech)
    pending=$(case_values "$file" pending)
    statuses=$(case_values "$file" status)
    message=$(case_values "$file" message)
    worst=$(case_values "$file" worst)
    failures=$(case_values "$file" failures)
    mapfile -t expected_rows < <(case_values "$file" row)
    mapfile -t expected_failures < <(case_values "$file" failure)

    case $tool_name in
        report | check) ;;
        *)
            echo "FAIL ballast/$name: the case gives no tool (report or check)"
            return
            ;;
    esac
    if [ -z "$statuses" ] || { [ -z "$fixture" ] && [ -z "$gds_kind" ]; }; then
        echo "FAIL ballast/$name: the case gives no status, or neither fixture nor gds"
        return
    fi
    if [ "$tool_name" = report ] && [ -z "$netlist_kind" ]; then
        echo "FAIL ballast/$name: a report case needs a network"
        return
    fi

    # Inputs
    if ! gds=$(case_gds "$dir" "$fixture" "$gds_kind"); then
        if [ "$gds_kind" = repo ]; then
            echo "FAIL ballast/$name: no build/gds/bdrv_slice_island.gds; run make first"
        else
            echo "FAIL ballast/$name: the layout was not written (see $dir)"
        fi
        return
    fi
    command=("$python" "$tool" "$tool_name" "$gds")
    if [ "$tool_name" = report ]; then
        if ! netlist=$(case_network "$dir" "$netlist_kind"); then
            echo "FAIL ballast/$name: the network was not written (see $dir)"
            return
        fi
        if ! tech_path=$(tech_file "${tech:-kit}" "$dir"); then
            echo "FAIL ballast/$name: no technology file of kind '${tech:-kit}'"
            return
        fi
        command+=("$netlist" --tech "$tech_path" --doc "$dir/ballast.rst"
                  --date "$doc_date" --commit "$doc_commit")
        if [ -n "$pending" ]; then
            printf 'unmet:ballast_agreement     %s\n' "$pending" > "$dir/pending"
            command+=(--pending "$dir/pending")
        fi
    fi

    # Run
    timeout "$timeout_seconds" "${command[@]}" > "$dir/tool.out" 2> "$dir/tool.err" < /dev/null
    status=$?
    problem=$(status_problem "$status" "$statuses" "$dir/tool.out" "$tool_name")
    if [ -n "$problem" ]; then
        echo "FAIL ballast/$name: $problem"
        return
    fi
    last=$(tail -n 1 "$dir/tool.out")
    prefix="ballast $tool_name"
    problem=$(judge_verdict "$status" "$last" "$prefix" "$message" "$worst" "$failures")
    if [ -n "$problem" ]; then
        echo "FAIL ballast/$name: $problem"
        return
    fi

    # Report table and document
    if [ "$tool_name" = report ]; then
        mapfile -t printed_rows < <(table_rows "$dir/tool.out")
        if [ "$status" -ne 2 ] && [ "${#printed_rows[@]}" -eq 0 ]; then
            echo "FAIL ballast/$name: the report printed no table"
            return
        fi
        for expected in "${expected_rows[@]}"; do
            pad=${expected%% *}
            printed=$(printf '%s\n' "${printed_rows[@]}" | awk -v pad="$pad" '$1 == pad' | head -n 1)
            if [ -z "$printed" ]; then
                echo "FAIL ballast/$name: no table row for $pad"
                return
            fi
            problem=$(compare_row "$expected" "$printed")
            if [ -n "$problem" ]; then
                echo "FAIL ballast/$name: $problem"
                return
            fi
        done
        problem=$(judge_document "$dir/ballast.rst" "$status" "${#printed_rows[@]}")
        if [ -n "$problem" ]; then
            echo "FAIL ballast/$name: $problem"
            return
        fi
    fi

    # Failures named by the check
    for expected in "${expected_failures[@]}"; do
        if ! grep -q -F "failure: $expected" "$dir/tool.out"; then
            echo "FAIL ballast/$name: no failure line names '$expected'"
            return
        fi
    done

    echo "PASS ballast/$name"
}

# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

require_python ballast || exit 0
require_kit_tech ballast || exit 0
run_cases ballast
