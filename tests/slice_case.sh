#!/bin/bash
# ======================================================================
# slice_case.sh          One refusal or acceptance case of make slice
# ======================================================================
set -u

kind=$1
case_file=$2
work_root=$3

repo=$(cd "$(dirname "$0")/.." && pwd)
case_name=$(basename "$case_file")
name=$kind/$case_name
work=$work_root/$case_name
build=$work/build
timeout_seconds=${BDRV_CASE_TIMEOUT:-900}

mkdir -p "$build" || exit 1

finish() {
    printf '%s\n' "$1" > "$work/result"
    exit 0
}

fail() {
    finish "FAIL $name: $1"
}

# ----------------------------------------------------------------------
# Case file
# ----------------------------------------------------------------------

args=()
param=""
args_lines=0
param_lines=0
line_number=0
while IFS= read -r line || [ -n "$line" ]; do
    line_number=$((line_number + 1))
    case $line in
        '' | '#'*)
            ;;
        args:*)
            read -r -a args <<< "${line#args:}"
            args_lines=$((args_lines + 1))
            ;;
        param:*)
            read -r param <<< "${line#param:}"
            param_lines=$((param_lines + 1))
            ;;
        *)
            fail "line $line_number of the case file is not understood: $line"
            ;;
    esac
done < "$case_file"

[ "$args_lines" -eq 1 ] || fail "case file needs exactly one args line"
style=""
for arg in "${args[@]}"; do
    case $arg in
        BUILD=*)          fail "case file must not set BUILD" ;;
        STYLE=*)          style=${arg#STYLE=} ;;
        [A-Z]*=*)         ;;
        *)                fail "argument '$arg' is no VARIABLE=value" ;;
    esac
done

case $kind in
    refuse)
        [ "$param_lines" -eq 1 ] || fail "refusal case needs exactly one param line"
        case $param in
            STYLE | WP | WN | WF | L | S) ;;
            *) fail "param '$param' is none of STYLE WP WN WF L S" ;;
        esac
        ;;
    accept)
        [ "$param_lines" -eq 0 ] || fail "acceptance case takes no param line"
        [ -n "$style" ] || fail "acceptance case must set STYLE"
        ;;
    *)
        fail "unknown case kind '$kind'"
        ;;
esac

# ----------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------

timeout "$timeout_seconds" make -s -C "$repo" slice "${args[@]}" BUILD="$build" \
    > "$work/stdout" 2> "$work/stderr" < /dev/null
status=$?
if [ "$status" -eq 124 ]; then
    fail "make slice timed out after $timeout_seconds s"
fi
last_error=$(grep -m 1 'bdrv:' "$work/stderr" || tail -n 1 "$work/stderr")

# ----------------------------------------------------------------------
# Verdict
# ----------------------------------------------------------------------

if [ "$kind" = refuse ]; then
    [ "$status" -ne 0 ] || fail "make slice exited 0, a refusal naming $param was expected"
    grep -q -F "bdrv: $param:" "$work/stderr" \
        || fail "stderr lacks 'bdrv: $param:' (exit $status, stderr: $last_error)"
    written=$(find "$build" -mindepth 1 | wc -l)
    if [ "$written" -ne 0 ]; then
        first=$(find "$build" -mindepth 1 | head -n 1)
        fail "refused but left $written entries under BUILD, first ${first#"$build"/}"
    fi
    finish "PASS $name"
fi

[ "$status" -eq 0 ] || fail "make slice exited $status (stderr: $last_error)"
cell=bdrv_slice_$style
missing=""
for view in gds mag lef; do
    [ -s "$build/$view/$cell.$view" ] || missing="$missing $view/$cell.$view"
done
[ -z "$missing" ] || fail "exit 0 but missing or empty:$missing"
finish "PASS $name"
