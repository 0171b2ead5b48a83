#!/bin/bash
# ======================================================================
# bench_range.sh         Swing and current measurements of the range bench
# ======================================================================
set -u

repo=$(cd "$(dirname "$0")/.." && pwd)
. "$repo/tests/cases_lib.sh"
cases=$repo/tests/cases/range
deck=$repo/benches/range.sp
variant_list=$repo/cells/range_variants.txt
toml=$repo/signoff/bdrv_range.toml
work_root=${1:-$(mktemp -d "${TMPDIR:-/tmp}/bdrv-range.XXXXXX")}
mkdir -p "$work_root" || exit 1

timeout_seconds=60
swing_tolerance=0.001
current_tolerance=0.01

# The stand-ins drive each pad through 1 ohm into the 50 ohm arms of
# the standard load, so every level reaches the pads scaled by 100/102.
load_ohms=100
series_ohms=1

# ----------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------

kinds=(
    swing_first swing_last high_smaller low_smaller
    current_first_high current_first_low current_last_high current_last_low
    each_high each_low stuck swapped no_cell_first no_cell_last missing_port
)

# Every variant a case file does not name: differential levels at D
# high and low (V), IOVDD current at D high and low (mA)
default_high=1.0
default_low=-1.0
default_ihigh=2.0
default_ilow=1.0

# Least swing of the stand-in sources (V), or none where no figure may
# come out
declare -A source_swing=(
    [swing_first]=0.5
    [swing_last]=0.5
    [high_smaller]=0.4
    [low_smaller]=0.4
    [current_first_high]=1.0
    [current_first_low]=1.0
    [current_last_high]=1.0
    [current_last_low]=1.0
    [each_high]=0.4
    [each_low]=0.4
    [stuck]=-0.5
    [swapped]=-0.9
    [no_cell_first]=none
    [no_cell_last]=none
    [missing_port]=none
)

# Largest IOVDD current of the stand-ins (mA), or none where no figure
# may come out
declare -A source_current=(
    [swing_first]=2.0
    [swing_last]=2.0
    [high_smaller]=2.0
    [low_smaller]=2.0
    [current_first_high]=5.0
    [current_first_low]=5.0
    [current_last_high]=5.0
    [current_last_low]=5.0
    [each_high]=5.0
    [each_low]=5.0
    [stuck]=2.0
    [swapped]=2.0
    [no_cell_first]=none
    [no_cell_last]=none
    [missing_port]=none
)

number='^[+-]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][+-]?[0-9]+)?$'
own_models_line='^[[:space:]]*([.](lib|inc|include|model)[[:space:]]|[.]subckt[[:space:]]+bdrv_)'

# ----------------------------------------------------------------------
# Variant lists
# ----------------------------------------------------------------------

variants=()
if [ -f "$variant_list" ]; then
    mapfile -t variants < <(awk '!/^#/ && NF { print $1 }' "$variant_list")
fi

# Cells of the [library] table, whether the array spans one line or many
toml_cells() {
    awk '
        function take(text) {
            while (match(text, /"[^"]*"/)) {
                print substr(text, RSTART + 1, RLENGTH - 2)
                text = substr(text, RSTART + RLENGTH)
            }
            if (text ~ /\]/) inside = 0
        }
        { sub(/#.*/, "") }
        inside { take($0); next }
        /^[[:space:]]*\[/ { table = $0; gsub(/[][[:space:]]/, "", table); next }
        table == "library" && /^[[:space:]]*cells[[:space:]]*=/ {
            text = $0
            sub(/^[^[]*\[/, "", text)
            inside = 1
            take(text)
        }
    ' "$toml"
}

# Subcircuit of every instance in the deck, in deck order. SPICE folds
# case, so the names are lowered before they are compared.
deck_cells() {
    awk '
        function flush(   count, field, i) {
            if (card !~ /^[[:space:]]*[xX]/) return
            count = split(card, field, /[[:space:]]+/)
            for (i = count; i > 1; i--) {
                if (field[i] != "" && field[i] !~ /=/) {
                    print tolower(field[i])
                    return
                }
            }
        }
        NR == 1 { next }
        /^[[:space:]]*[.][eE][nN][dD][[:space:]]*$/ { exit }
        { sub(/[[:space:]][$;].*/, "") }
        /^[[:space:]]*\+/ { card = card " " substr($0, index($0, "+") + 1); next }
        { flush(); card = $0 }
        END { flush() }
    ' "$deck"
}

# One list against cells/range_variants.txt: the same names in the same
# order
compare_lists() {
    local name=$1 where=$2 variant other position problems=()
    shift 2
    local others=("$@")
    declare -A in_list=() in_other=() seen=()

    for variant in "${variants[@]}"; do in_list[$variant]=1; done
    for other in "${others[@]}"; do in_other[$other]=1; done

    for variant in "${variants[@]}"; do
        [ -n "${in_other[$variant]+set}" ] || problems+=("$variant missing from $where")
    done
    for other in "${others[@]}"; do
        [ -n "${in_list[$other]+set}" ] || problems+=("$other in $where is no range variant")
        [ -z "${seen[$other]+set}" ] || problems+=("$other twice in $where")
        seen[$other]=1
    done

    if [ "${#problems[@]}" -eq 0 ]; then
        for ((position = 0; position < ${#variants[@]}; position++)); do
            if [ "${variants[position]}" != "${others[position]}" ]; then
                problems+=("$where has ${others[position]} at position $((position + 1)), cells/range_variants.txt ${variants[position]}")
                break
            fi
        done
    fi

    if [ "${#problems[@]}" -eq 0 ]; then
        echo "PASS range/$name"
    else
        local reason
        reason=$(printf '%s; ' "${problems[@]}")
        echo "FAIL range/$name: ${reason%; }"
    fi
}

# ----------------------------------------------------------------------
# Stand-ins
# ----------------------------------------------------------------------

# One behavioural stand-in: form is normal, swapped (PADP and PADN
# exchanged), no_padn (port left out) or absent (no netlist at all)
write_standin() {
    local cell=$1 high=$2 low=$3 ihigh=$4 ilow=$5 form=$6
    local ports="D PADP PADN VBIAS IOVDD IOVSS VDD VSS" pad_p=PADP pad_n=PADN
    local level="(v(D, VSS) > 0.5*v(VDD, VSS) ? $high : $low)"

    case $form in
        absent)  return ;;
        swapped) pad_p=PADN; pad_n=PADP ;;
        no_padn) ports="D PADP VBIAS IOVDD IOVSS VDD VSS" ;;
    esac

    printf '\n.subckt %s %s\n' "$cell" "$ports"
    printf 'BP     SRCP   IOVSS  V = 0.5*v(IOVDD, IOVSS) + 0.5*%s\n' "$level"
    printf 'RP     SRCP   %s   1\n' "$pad_p"
    if [ "$form" != no_padn ]; then
        printf 'BN     SRCN   IOVSS  V = 0.5*v(IOVDD, IOVSS) - 0.5*%s\n' "$level"
        printf 'RN     SRCN   %s   1\n' "$pad_n"
    fi
    printf 'BI     IOVDD  IOVSS  I = v(D, VSS) > 0.5*v(VDD, VSS) ? %se-3 : %se-3\n' "$ihigh" "$ilow"
    printf '.ends\n'
}

# Stand-ins of all variants from one case file, on stdout, with the
# position each standing for the variant at index each_index. A fault in
# the file goes to stderr and gives status 1.
write_standins() {
    local case_file=$1 each_index=$2 line line_number=0 position settings fields field key value index
    local high=() low=() ihigh=() ilow=() form=() named=()
    local count=${#variants[@]}

    for ((index = 0; index < count; index++)); do
        high[index]=$default_high
        low[index]=$default_low
        ihigh[index]=$default_ihigh
        ilow[index]=$default_ilow
        form[index]=normal
    done

    while IFS= read -r line || [ -n "$line" ]; do
        line_number=$((line_number + 1))
        case $line in
            '' | '#'*) continue ;;
            variant:*) ;;
            *) echo "line $line_number is not understood: $line" >&2; return 1 ;;
        esac

        read -r position settings <<< "${line#variant:}"
        read -r -a fields <<< "$settings"
        case $position in
            first)  index=0 ;;
            middle) index=$(((count - 1) / 2)) ;;
            last)   index=$((count - 1)) ;;
            each)   index=$each_index ;;
            *) echo "line $line_number: position '$position' is none of first middle last each" >&2; return 1 ;;
        esac
        if [ -n "${named[index]+set}" ]; then
            echo "line $line_number: $position names a variant named before" >&2
            return 1
        fi
        named[index]=1

        for field in "${fields[@]}"; do
            key=${field%%=*}
            value=${field#*=}
            case $key in
                high | low | ihigh | ilow)
                    if ! [[ $value =~ $number ]]; then
                        echo "line $line_number: $key=$value is no number" >&2
                        return 1
                    fi
                    ;;
                form)
                    case $value in
                        normal | swapped | no_padn | absent) ;;
                        *) echo "line $line_number: form '$value' is none of normal swapped no_padn absent" >&2; return 1 ;;
                    esac
                    ;;
                *)
                    echo "line $line_number: '$field' is none of high low ihigh ilow form" >&2
                    return 1
                    ;;
            esac
            case $key in
                high)  high[index]=$value ;;
                low)   low[index]=$value ;;
                ihigh) ihigh[index]=$value ;;
                ilow)  ilow[index]=$value ;;
                form)  form[index]=$value ;;
            esac
        done
    done < "$case_file"

    if [ "${#named[@]}" -eq 0 ]; then
        echo "names no variant" >&2
        return 1
    fi

    for ((index = 0; index < count; index++)); do
        write_standin "${variants[index]}" "${high[index]}" "${low[index]}" \
            "${ihigh[index]}" "${ilow[index]}" "${form[index]}"
    done
}

# ----------------------------------------------------------------------
# One run
# ----------------------------------------------------------------------

# Test deck of one case in its own run folder, and ngspice on it. A run
# that gives nothing to measure leaves its reason in run_problem; else
# run_status and run_error describe how ngspice ended.
simulate() {
    local kind=$1 run=$2 each_index=$3
    run_problem=""

    rm -rf "$run"
    mkdir -p "$run" || { run_problem="cannot make $run"; return 1; }
    if ! write_standins "$cases/$kind" "$each_index" > "$run/standins.sp" 2> "$run/case_error"; then
        run_problem="tests/cases/range/$kind $(head -n 1 "$run/case_error")"
        return 1
    fi
    run_standin_deck "$run" "$deck" 1.2 3.3 "$run/standins.sp"
}

# ----------------------------------------------------------------------
# One case
# ----------------------------------------------------------------------

# A case file with the position each is run once per variant, that
# variant taking the values of the file, and the first variant that goes
# wrong is named.
run_case() {
    local kind=$1
    local name=range/$kind
    local case_file=$cases/$kind
    local indices=("") index run at swing_problem="" current_problem=""

    [ -f "$case_file" ] || { echo "FAIL $name: tests/cases/range/$kind is missing"; return; }
    [ -f "$deck" ] || { echo "FAIL $name: benches/range.sp is missing"; return; }
    [ "${#variants[@]}" -gt 0 ] || { echo "FAIL $name: cells/range_variants.txt lists no variant"; return; }
    command -v ngspice > /dev/null || { echo "FAIL $name: ngspice not found"; return; }
    command -v timeout > /dev/null || { echo "FAIL $name: timeout not found"; return; }

    # signoff drops a deck's own models and cells, which this test does not mimic
    if [ "$own_models" = yes ]; then
        echo "FAIL $name: benches/range.sp holds its own models or cells"
        return
    fi

    if grep -q -E '^variant:[[:space:]]*each([[:space:]]|$)' "$case_file"; then
        indices=()
        for ((index = 0; index < ${#variants[@]}; index++)); do
            indices+=("$index")
        done
    fi

    for index in "${indices[@]}"; do
        run=$work_root/$kind
        at=""
        if [ -n "$index" ]; then
            run=$run/${variants[index]}
            at="at ${variants[index]}, "
        fi

        if ! simulate "$kind" "$run" "$index"; then
            echo "FAIL $name: $at$run_problem"
            return
        fi

        judge_figure swing_v "${source_swing[$kind]}" "$swing_tolerance" \
            "$((load_ohms))/$((load_ohms + 2 * series_ohms))" "$run"
        [ -n "$swing_problem" ] || swing_problem=${figure_problem:+$at$figure_problem}
        judge_figure current_ma "${source_current[$kind]}" "$current_tolerance" 1 "$run"
        [ -n "$current_problem" ] || current_problem=${figure_problem:+$at$figure_problem}
    done

    if [ -z "$swing_problem" ]; then
        echo "PASS $name/swing_v"
    else
        echo "FAIL $name/swing_v: $swing_problem"
    fi
    if [ -z "$current_problem" ]; then
        echo "PASS $name/current_ma"
    else
        echo "FAIL $name/current_ma: $current_problem"
    fi
}

# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

# Variant lists
if [ ! -f "$variant_list" ]; then
    echo "FAIL range/toml_cells: cells/range_variants.txt is missing"
    echo "FAIL range/deck_cells: cells/range_variants.txt is missing"
else
    if [ ! -f "$toml" ]; then
        echo "FAIL range/toml_cells: signoff/bdrv_range.toml is missing"
    else
        mapfile -t listed < <(toml_cells)
        if [ "${#listed[@]}" -eq 0 ]; then
            echo "FAIL range/toml_cells: signoff/bdrv_range.toml has no cells list under [library]"
        else
            compare_lists toml_cells signoff/bdrv_range.toml "${listed[@]}"
        fi
    fi

    if [ ! -f "$deck" ]; then
        echo "FAIL range/deck_cells: benches/range.sp is missing"
    else
        mapfile -t listed < <(deck_cells)
        if [ "${#listed[@]}" -eq 0 ]; then
            echo "FAIL range/deck_cells: benches/range.sp instantiates no cell"
        else
            compare_lists deck_cells benches/range.sp "${listed[@]}"
        fi
    fi
fi

# Own models and cells of the deck
own_models=no
if [ ! -f "$deck" ]; then
    echo "FAIL range/deck_own_models: benches/range.sp is missing"
elif line=$(grep -m 1 -n -i -E "$own_models_line" "$deck"); then
    own_models=yes
    echo "FAIL range/deck_own_models: benches/range.sp line ${line%%:*} holds its own models or cells"
else
    echo "PASS range/deck_own_models"
fi

# Measurement cases
for kind in "${kinds[@]}"; do
    run_case "$kind"
done

# A case file that no case reads would pass unnoticed
for case_file in "$cases"/*; do
    [ -e "$case_file" ] || continue
    file=$(basename "$case_file")
    known=no
    for kind in "${kinds[@]}"; do
        [ "$file" = "$kind" ] && known=yes
    done
    [ "$known" = yes ] || echo "FAIL range/$file: tests/cases/range/$file belongs to no case"
done
exit 0
