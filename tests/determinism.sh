#!/bin/bash
# ======================================================================
# determinism.sh         Two builds of a slice give the same views
# ======================================================================
set -u

repo=$(cd "$(dirname "$0")/.." && pwd)
style=$1
work=$2
name=bdrv_slice_$style
python=${PYTHON_EXE:-/opt/eda/bin/python}

for run in 1 2; do
    if ! (cd "$repo" && timeout 300 make -s slice STYLE="$style" BUILD="$work/$run" > "$work/$run.log" 2>&1 < /dev/null); then
        echo "FAIL determinism/$style: build $run failed ($(tail -n 1 "$work/$run.log"))"
        exit 0
    fi
done

# LEF byte for byte, .mag but for its time stamp, GDS by content
if ! cmp -s "$work/1/lef/$name.lef" "$work/2/lef/$name.lef"; then
    echo "FAIL determinism/$style: the LEF of two builds differs"
    exit 0
fi
if ! diff -q <(grep -v '^timestamp' "$work/1/mag/$name.mag") \
             <(grep -v '^timestamp' "$work/2/mag/$name.mag") > /dev/null; then
    echo "FAIL determinism/$style: the .mag of two builds differs"
    exit 0
fi
verdict=$("$python" - "$work/1/gds/$name.gds" "$work/2/gds/$name.gds" <<'PY' 2>&1
import sys
import klayout.db as db
first, second = db.Layout(), db.Layout()
first.read(sys.argv[1])
second.read(sys.argv[2])
print("same" if db.LayoutDiff().compare(first, second, 0) else "differs")
PY
)
case $verdict in
    same) echo "PASS determinism/$style" ;;
    differs) echo "FAIL determinism/$style: the GDS of two builds differs in content" ;;
    *) echo "FAIL determinism/$style: GDS comparison did not run (${verdict##*$'\n'})" ;;
esac
