#!/bin/bash
# ======================================================================
# char_test.sh           Cases of the Liberty characteriser
# ======================================================================
set -u

repo=$(cd "$(dirname "$0")/.." && pwd)
cases=$repo/tests/cases/char
work_root=${1:-$(mktemp -d "${TMPDIR:-/tmp}/bdrv-char.XXXXXX")}
mkdir -p "$work_root" || exit 1

# The simulation cases run two ngspice decks of a slice each
timeout_seconds=300

# ----------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------

found=0
for case_file in "$cases"/*.tcl; do
    [ -f "$case_file" ] || continue
    found=1
    name=$(basename "$case_file" .tcl)
    work=$work_root/$name
    mkdir -p "$work"

    if ! command -v tclsh > /dev/null; then
        echo "FAIL char/$name: tclsh not found"
        continue
    fi

    timeout "$timeout_seconds" tclsh "$case_file" "$repo" "$work" \
        > "$work/stdout" 2> "$work/stderr" < /dev/null
    status=$?
    result=$(head -n 1 "$work/stdout")
    lines=$(wc -l < "$work/stdout")

    if [ "$status" -eq 124 ]; then
        echo "FAIL char/$name: timed out after $timeout_seconds s"
    elif [ "$lines" -ne 1 ]; then
        echo "FAIL char/$name: the case printed $lines lines ($(head -n 1 "$work/stderr"))"
    else
        case $result in
            "PASS char/$name")
                [ "$status" -eq 0 ] && echo "$result" \
                    || echo "FAIL char/$name: passed but exited $status"
                ;;
            "FAIL char/$name: "*)
                echo "$result"
                ;;
            *)
                echo "FAIL char/$name: unparsed result: $result"
                ;;
        esac
    fi
done

[ "$found" -eq 1 ] || echo "FAIL char: no cases under tests/cases/char"
exit 0
