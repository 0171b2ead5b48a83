#!/bin/bash
# ======================================================================
# finger_share.sh        Current share of the output fingers at ff
# ======================================================================
set -u

repo=$(cd "$(dirname "$0")/.." && pwd)
cell=bdrv_slice_plain
config=signoff/bdrv.toml
schematic=$repo/cells/$cell.spice
work_root=${1:-$(mktemp -d "${TMPDIR:-/tmp}/bdrv-finger.XXXXXX")}
mkdir -p "$work_root" || exit 1
run=$work_root/finger_share
kit=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/ngspice

extract_seconds=300
timeout_seconds=300
share_tolerance=0.10
least_total_ma=1.0

# ff at -40 C, with the model sections of signoff's run decks
temperature=-40
vdd=1.32
iovdd=3.6
model_libs=(
    "cornerMOSlv.lib  mos_ff"
    "cornerMOShv.lib  mos_ff"
    "cornerRES.lib    res_bcs"
    "cornerCAP.lib    cap_bcs"
    "cornerHBT.lib    hbt_typ"
    "cornerDIO.lib    dio_ff"
)
osdi_files=(psp103.osdi psp103_nqs.osdi r3_cmc.osdi mosvar.osdi)

# D high turns on MP of the PADP half and MNC and MNS of the PADN half
devices=(XP_MP XN_MNC XN_MNS)

number='^[+-]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][+-]?[0-9]+)?$'

fail_all() {
    local device
    for device in "${devices[@]}"; do
        echo "FAIL finger_share/$device: $1"
    done
    exit 0
}

# ----------------------------------------------------------------------
# Tools and inputs
# ----------------------------------------------------------------------

for tool in signoff ngspice timeout awk; do
    command -v "$tool" > /dev/null || fail_all "$tool not found"
done
[ -f "$schematic" ] || fail_all "cells/$cell.spice is missing"
for entry in "${model_libs[@]}"; do
    read -r file section <<< "$entry"
    [ -f "$kit/models/$file" ] || fail_all "$kit/models/$file is missing"
done
for file in "${osdi_files[@]}"; do
    [ -f "$kit/osdi/$file" ] || fail_all "$kit/osdi/$file is missing"
done

rm -rf "$run"
mkdir -p "$run" || fail_all "cannot make $run"

# ----------------------------------------------------------------------
# Schematic: nets and finger count of each device
# ----------------------------------------------------------------------

declare -A drain=() gate=() source=() model=() fingers=() problem=()
specs=""
for device in "${devices[@]}"; do
    line=$(awk -v name="$device" 'toupper($1) == toupper(name) { print; exit }' "$schematic")
    if [ -z "$line" ]; then
        problem[$device]="no $device in cells/$cell.spice"
        continue
    fi
    read -r _ drain[$device] gate[$device] source[$device] _ model[$device] _ <<< "$line"
    fingers[$device]=$(sed -n -E 's/.*[[:space:]]ng=([0-9]+).*/\1/p' <<< "$line")
    if [ -z "${fingers[$device]}" ]; then
        problem[$device]="$device in cells/$cell.spice gives no ng"
        continue
    fi
    specs+="$device ${model[$device]} ${drain[$device]} ${gate[$device]} ${source[$device]};"
done

# ----------------------------------------------------------------------
# Extraction
# ----------------------------------------------------------------------

# The netlist goes to the run folder, so build/extracted is left alone
(cd "$repo" && timeout "$extract_seconds" signoff extract "$config" "$cell" \
    --out "$run/extract" --to "$run/extracted" > "$run/extract.log" 2>&1 < /dev/null)
status=$?
netlist=$run/extracted/$cell.spice
if [ "$status" -eq 124 ]; then
    fail_all "signoff extract timed out after $extract_seconds s"
elif [ "$status" -ne 0 ]; then
    fail_all "signoff extract exited $status ($(tail -n 1 "$run/extract.log"))"
elif [ ! -s "$netlist" ]; then
    fail_all "signoff extract wrote no $cell.spice"
fi

# ----------------------------------------------------------------------
# Meters
# ----------------------------------------------------------------------

# Each finger is a device of its own, found by its model, its gate net
# and its two channel nets in either order. Magic names the pieces of a
# split net NET__*, so only the part before __ is compared. A 0 V meter
# goes between the drain net and the finger, and fingers lists the
# meter, device and instance of each.
awk -v specs="$specs" -v cell="$cell" -v map="$run/fingers" '
    BEGIN {
        count = split(specs, spec, ";")
        for (i = 1; i <= count; i++) {
            split(spec[i], part, " ")
            device[i] = part[1]
            model[i] = tolower(part[2])
            drain[i] = tolower(part[3])
            gate[i] = tolower(part[4])
            source[i] = tolower(part[5])
        }
    }

    function base(net) {
        net = tolower(net)
        sub(/__.*/, "", net)
        return net
    }

    function flush(   field, n, last, i, k, first, second) {
        if (card == "") return
        n = split(card, field, /[ \t]+/)
        for (last = n; last > 1 && field[last] ~ /=/; last--) ;
        if (inside && field[1] ~ /^[xX]/ && last == 6) {
            first = base(field[2])
            second = base(field[4])
            for (i = 1; i <= count; i++) {
                if (device[i] == "" || tolower(field[6]) != model[i] || base(field[3]) != gate[i]) continue
                if (first == drain[i] && second == source[i]) k = 2
                else if (second == drain[i] && first == source[i]) k = 4
                else continue
                meters++
                print meters, device[i], field[1] > map
                meter_lines = meter_lines sprintf("Vfinger_%d %s finger_%d 0\n", meters, field[k], meters)
                field[k] = "finger_" meters
                card = field[1]
                for (k = 2; k <= n; k++) card = card " " field[k]
                break
            }
        }
        print card
        card = ""
    }

    /^[ \t]*\+/ { card = card " " substr($0, index($0, "+") + 1); next }
    { flush() }
    tolower($1) == ".subckt" && tolower($2) == tolower(cell) { inside = 1 }
    inside && tolower($1) == ".ends" {
        printf "%s", meter_lines
        inside = 0
        print
        next
    }
    { card = $0 }
    END { flush(); close(map) }
' "$netlist" > "$run/metered.spice" || fail_all "the meters could not be placed"
touch "$run/fingers"

# ----------------------------------------------------------------------
# Operating point
# ----------------------------------------------------------------------

meter_count=$(wc -l < "$run/fingers")
title="finger_share: operating point of $cell at ff, $temperature C"
{
    printf '%s\n' "$title"
    for entry in "${model_libs[@]}"; do
        read -r file section <<< "$entry"
        printf '.lib %s %s\n' "$kit/models/$file" "$section"
    done
    printf '.include %s\n' "$kit/models/sg13g2_bondpad.lib"
    printf '.temp %s\n' "$temperature"
    printf '.include metered.spice\n\n'

    printf 'VVDD    VDD    0      %s\n' "$vdd"
    printf 'VVSS    VSS    0      0\n'
    printf 'VIOVDD  IOVDD  0      %s\n' "$iovdd"
    printf 'VIOVSS  IOVSS  0      0\n'
    printf 'VVBIAS  VBIAS  IOVDD  0\n'
    printf 'VD      D      0      %s\n\n' "$vdd"

    printf 'XDUT    D PADP PADN VBIAS IOVDD IOVSS VDD VSS %s\n\n' "$cell"

    printf 'RTERMP  PADP   CT     50\n'
    printf 'RTERMN  PADN   CT     50\n'
    printf 'CCT     CT     IOVSS  10p\n'
    printf 'CPADP   PADP   IOVSS  2p\n'
    printf 'CPADN   PADN   IOVSS  2p\n\n'

    printf '.control\n'
    printf 'op\n'
    for ((index = 1; index <= meter_count; index++)); do
        printf 'let finger_%d = i(v.xdut.vfinger_%d)\n' "$index" "$index"
        printf 'print finger_%d\n' "$index"
    done
    printf '.endc\n\n'
    printf '.end\n'
} > "$run/deck.sp"

{
    printf 'set num_threads=1\n'
    printf 'set ng_nomodcheck\n'
    printf 'set numdgt=10\n'
    for file in "${osdi_files[@]}"; do
        printf 'osdi %s\n' "$kit/osdi/$file"
    done
} > "$run/.spiceinit"

# ngspice reads .spiceinit from HOME and the working folder, so both
# point at the run folder.
(cd "$run" && HOME=$run OMP_NUM_THREADS=1 \
    timeout "$timeout_seconds" ngspice -b deck.sp > stdout 2> stderr < /dev/null)
status=$?
error=$(grep -h -m 1 -i 'error' "$run/stderr" "$run/stdout" | head -n 1)
[ -n "$error" ] || error=$(tail -n 1 "$run/stderr")
[ -n "$error" ] || error="stderr empty"

if [ "$status" -eq 124 ]; then
    fail_all "ngspice timed out after $timeout_seconds s"
elif [ "$status" -ne 0 ]; then
    fail_all "ngspice exited $status ($error)"
elif ! grep -q -i -x -F "Circuit: $title" "$run/stdout"; then
    fail_all "ngspice did not read the deck ($error)"
fi

declare -A current=()
while read -r name equals value; do
    current[${name#finger_}]=$value
done < <(grep -E '^finger_[0-9]+ = ' "$run/stdout")

# ----------------------------------------------------------------------
# Share of each finger
# ----------------------------------------------------------------------

for device in "${devices[@]}"; do
    name=finger_share/$device
    if [ -n "${problem[$device]+set}" ]; then
        echo "FAIL $name: ${problem[$device]}"
        continue
    fi

    readings=()
    missing=""
    while read -r index owner instance; do
        [ "$owner" = "$device" ] || continue
        value=${current[$index]:-}
        if ! [[ $value =~ $number ]]; then
            missing="no current read for finger $instance (${value:-nothing printed}, $error)"
            break
        fi
        readings+=("$instance $value")
    done < "$run/fingers"

    if [ -n "$missing" ]; then
        echo "FAIL $name: $missing"
        continue
    fi
    if [ "${#readings[@]}" -eq 0 ]; then
        echo "FAIL $name: no finger of $device found in the extracted netlist"
        continue
    fi
    if [ "${#readings[@]}" -ne "${fingers[$device]}" ]; then
        echo "FAIL $name: ${#readings[@]} fingers in the extracted netlist, ng=${fingers[$device]} in the schematic"
        continue
    fi

    # A meter reads the current from the drain net into its finger, which
    # is negative for MP, so the currents are compared as magnitudes.
    printf '%s\n' "${readings[@]}" | awk -v name="$name" -v tolerance="$share_tolerance" \
        -v least="$least_total_ma" '
        { instance[NR] = $1; amps[NR] = $2; total += $2 }
        END {
            sign = total < 0 ? -1 : 1
            share = sign * total * 1e3 / NR
            for (i = 1; i <= NR; i++) {
                finger[i] = sign * amps[i] * 1e3
                if (i == 1 || finger[i] < low) low = finger[i]
                if (i == 1 || finger[i] > high) high = finger[i]
            }
            printf "# %s: %.3f mA in %d fingers, %.3f to %.3f mA each\n", name, share * NR, NR, low, high
            if (share * NR < least) {
                printf "FAIL %s: %.3f mA in all, under the %.1f mA of a conducting device\n", name, share * NR, least
                exit
            }

            for (i = 1; i <= NR; i++) {
                deviation = (finger[i] - share) / share
                size = deviation < 0 ? -deviation : deviation
                if (size > tolerance) {
                    outside++
                    if (size > worst_size) {
                        worst_size = size
                        worst = sprintf("%s at %.3f mA (%+.1f percent)", instance[i], finger[i], 100 * deviation)
                    }
                }
            }
            if (outside > 0)
                printf "FAIL %s: %d of %d fingers off the %.3f mA share by more than %d percent, worst %s\n", name, outside, NR, share, 100 * tolerance, worst
            else
                printf "PASS %s\n", name
        }'
done
exit 0
