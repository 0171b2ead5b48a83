#!/bin/bash
# ======================================================================
# slice_case.sh          One refusal or acceptance case of make slice or row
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
target=slice
args_lines=0
param_lines=0
target_lines=0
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
        target:*)
            read -r target <<< "${line#target:}"
            target_lines=$((target_lines + 1))
            ;;
        *)
            fail "line $line_number of the case file is not understood: $line"
            ;;
    esac
done < "$case_file"

[ "$args_lines" -eq 1 ] || fail "case file needs exactly one args line"
[ "$target_lines" -le 1 ] || fail "case file has more than one target line"
case $target in
    slice) params="STYLE WP WN WF L S" ;;
    row)   params="STYLE N" ;;
    *)     fail "target '$target' is neither slice nor row" ;;
esac
style=""
count=""
for arg in "${args[@]}"; do
    case $arg in
        BUILD=*)          fail "case file must not set BUILD" ;;
        STYLE=*)          style=${arg#STYLE=} ;;
        N=*)              count=${arg#N=} ;;
        [A-Z]*=*)         ;;
        *)                fail "argument '$arg' is no VARIABLE=value" ;;
    esac
done

case $kind in
    refuse)
        [ "$param_lines" -eq 1 ] || fail "refusal case needs exactly one param line"
        case " $params " in
            *" $param "*) ;;
            *) fail "param '$param' is none of $params" ;;
        esac
        ;;
    accept)
        [ "$param_lines" -eq 0 ] || fail "acceptance case takes no param line"
        [ -n "$style" ] || fail "acceptance case must set STYLE"
        [ "$target" = slice ] || [ -n "$count" ] || fail "acceptance case of a row must set N"
        ;;
    *)
        fail "unknown case kind '$kind'"
        ;;
esac

# ----------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------

timeout "$timeout_seconds" make -s -C "$repo" "$target" "${args[@]}" BUILD="$build" \
    > "$work/stdout" 2> "$work/stderr" < /dev/null
status=$?
if [ "$status" -eq 124 ]; then
    fail "make $target timed out after $timeout_seconds s"
fi
last_error=$(grep -m 1 'bdrv:' "$work/stderr" || tail -n 1 "$work/stderr")

# ----------------------------------------------------------------------
# Verdict
# ----------------------------------------------------------------------

if [ "$kind" = refuse ]; then
    [ "$status" -ne 0 ] || fail "make $target exited 0, a refusal naming $param was expected"
    grep -q -F "bdrv: $param:" "$work/stderr" \
        || fail "stderr lacks 'bdrv: $param:' (exit $status, stderr: $last_error)"
    written=$(find "$build" -mindepth 1 | wc -l)
    if [ "$written" -ne 0 ]; then
        first=$(find "$build" -mindepth 1 | head -n 1)
        fail "refused but left $written entries under BUILD, first ${first#"$build"/}"
    fi
    finish "PASS $name"
fi

[ "$status" -eq 0 ] || fail "make $target exited $status (stderr: $last_error)"
views="gds mag lef"
cell=bdrv_slice_$style
if [ "$target" = row ]; then
    views="gds mag lef spice"
    cell=bdrv_tx_${style}_x$count
fi
missing=""
for view in $views; do
    [ -s "$build/$view/$cell.$view" ] || missing="$missing $view/$cell.$view"
done
[ -z "$missing" ] || fail "exit 0 but missing or empty:$missing"
finish "PASS $name"
