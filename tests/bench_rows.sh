#!/bin/bash
# ======================================================================
# bench_rows.sh          Figures of the rows and pairs benches
# ======================================================================
set -u

repo=$(cd "$(dirname "$0")/.." && pwd)
. "$repo/tests/cases_lib.sh"
cases=$repo/tests/cases/rows
blocks=$repo/tests/cases/blocks_standin.sp
toml=$repo/signoff/bdrv_row.toml
work_root=${1:-$(mktemp -d "${TMPDIR:-/tmp}/bdrv-rows.XXXXXX")}
mkdir -p "$work_root" || exit 1

timeout_seconds=60
swing_tolerance=0.001
current_tolerance=0.01
keys='deck|row|swing|current'

# Rows of the rows bench, in deck order, and the row of the pairs bench
style_rows=(bdrv_tx_plain_x1 bdrv_tx_island_x1 bdrv_tx_typea_x1)
pairs_row=bdrv_row_pairs

# The stand-ins drive each pad through 1 ohm. A style row sees the 50 ohm
# arms of one termination and the pairs row the two of each end, so the
# levels reach the pads scaled by 100/102 and 50/52.
declare -A swing_scale=([rows]=100/102 [pairs]=50/52)

# Every row that a case file does not name: differential levels at D
# high and low (V), IOVDD current at D high and low (mA)
default_high=1.0
default_low=-1.0
default_ihigh=2.0
default_ilow=1.0

number='^[+-]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][+-]?[0-9]+)?$'
own_models_line='^[[:space:]]*([.](lib|inc|include|model)[[:space:]]|[.]subckt[[:space:]]+bdrv_)'

# ----------------------------------------------------------------------
# Decks and configuration
# ----------------------------------------------------------------------

deck_of() {
    echo "$repo/benches/$1.sp"
}

# Subcircuit of every instance in a deck, in deck order, lowered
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
    ' "$1"
}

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

# The rows a deck must instantiate, in order, besides bdrv_term
expected_cells() {
    case $1 in
        rows)  printf '%s\n' "${style_rows[@]}" ;;
        pairs) echo "$pairs_row" ;;
    esac
}

# The deck's rows against the expected ones, and every cell it
# instantiates against the configuration, which supplies only its own
check_deck() {
    local bench=$1 deck cell problems=() instantiated=() rows=() wanted=() listed=()
    deck=$(deck_of "$bench")
    if [ ! -f "$deck" ]; then
        echo "FAIL rows/${bench}_deck: benches/$bench.sp is missing"
        return
    fi
    if line=$(grep -m 1 -n -i -E "$own_models_line" "$deck"); then
        echo "FAIL rows/${bench}_deck: benches/$bench.sp line ${line%%:*} holds its own models or cells"
        return
    fi

    mapfile -t instantiated < <(deck_cells "$deck")
    mapfile -t wanted < <(expected_cells "$bench")
    for cell in "${instantiated[@]}"; do
        [ "$cell" = bdrv_term ] || rows+=("$cell")
    done
    [ "${rows[*]}" = "${wanted[*]}" ] \
        || problems+=("instantiates ${rows[*]:-no row}, expected ${wanted[*]}")

    if [ ! -f "$toml" ]; then
        problems+=("signoff/bdrv_row.toml is missing")
    else
        mapfile -t listed < <(toml_cells)
        for cell in $(printf '%s\n' "${instantiated[@]}" | sort -u); do
            [[ " ${listed[*]} " == *" $cell "* ]] \
                || problems+=("$cell is no cell of signoff/bdrv_row.toml")
        done
    fi

    if [ "${#problems[@]}" -eq 0 ]; then
        echo "PASS rows/${bench}_deck"
    else
        local reason
        reason=$(printf '%s; ' "${problems[@]}")
        echo "FAIL rows/${bench}_deck: ${reason%; }"
    fi
}

# ----------------------------------------------------------------------
# Stand-ins
# ----------------------------------------------------------------------

# One behavioural row: form is normal, swapped (PADP and PADN
# exchanged), no_padn (port left out) or absent (no netlist at all). The
# pairs row holds its two terminations as 50 ohm arms.
write_standin() {
    local cell=$1 high=$2 low=$3 ihigh=$4 ilow=$5 form=$6
    local ports="D PADP PADN IOVDD IOVSS VDD VSS" pad_p=PADP pad_n=PADN
    local level="(v(D, VSS) > 0.5*v(VDD, VSS) ? $high : $low)"

    [ "$cell" = "$pairs_row" ] && ports="D PADP PADN CT_LEFT CT_RIGHT IOVDD IOVSS VDD VSS"
    case $form in
        absent)  return 0 ;;
        swapped) pad_p=PADN; pad_n=PADP ;;
        no_padn) ports=${ports/ PADN / } ;;
    esac

    printf '\n.subckt %s %s\n' "$cell" "$ports"
    printf 'BP     SRCP   IOVSS  V = 0.5*v(IOVDD, IOVSS) + 0.5*%s\n' "$level"
    printf 'RP     SRCP   %s   1\n' "$pad_p"
    if [ "$form" != no_padn ]; then
        printf 'BN     SRCN   IOVSS  V = 0.5*v(IOVDD, IOVSS) - 0.5*%s\n' "$level"
        printf 'RN     SRCN   %s   1\n' "$pad_n"
    fi
    if [ "$cell" = "$pairs_row" ] && [ "$form" != no_padn ]; then
        printf 'RLP    PADP   CT_LEFT   50\nRLN    PADN   CT_LEFT   50\n'
        printf 'RRP    PADP   CT_RIGHT  50\nRRN    PADN   CT_RIGHT  50\n'
    fi
    printf 'BI     IOVDD  IOVSS  I = v(D, VSS) > 0.5*v(VDD, VSS) ? %se-3 : %se-3\n' "$ihigh" "$ilow"
    printf '.ends\n'
}

# Stand-ins of one case file on stdout, with the row "each" standing for
# the row at each_index. A fault in the file goes to stderr and gives
# status 1.
write_standins() {
    local case_file=$1 bench=$2 each_index=$3 line line_number=0 line_number_and_line k which settings fields field key value index
    local high=() low=() ihigh=() ilow=() form=() named=() cells=()
    mapfile -t cells < <(expected_cells "$bench")

    for index in "${!cells[@]}"; do
        high[index]=$default_high
        low[index]=$default_low
        ihigh[index]=$default_ihigh
        ilow[index]=$default_ilow
        form[index]=normal
    done

    while IFS= read -r line_number_and_line; do
        line_number=${line_number_and_line%%:*}
        line=${line_number_and_line#*:}
        read -r which settings <<< "${line#row:}"
        read -r -a fields <<< "$settings"
        index=""
        if [ "$which" = each ]; then
            index=$each_index
        else
            for ((k = 0; k < ${#cells[@]}; k++)); do
                [ "${cells[k]}" = "$which" ] && index=$k
            done
        fi
        if [ -z "$index" ]; then
            echo "line $line_number: '$which' is no row of benches/$bench.sp, nor each" >&2
            return 1
        fi
        if [ -n "${named[index]+set}" ]; then
            echo "line $line_number: $which names a row named before" >&2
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
    done < <(grep -n -E '^[[:space:]]*row:' "$case_file")

    if [ "${#named[@]}" -eq 0 ]; then
        echo "names no row" >&2
        return 1
    fi

    for index in "${!cells[@]}"; do
        write_standin "${cells[index]}" "${high[index]}" "${low[index]}" \
            "${ihigh[index]}" "${ilow[index]}" "${form[index]}"
    done
    return 0
}

# ----------------------------------------------------------------------
# One case
# ----------------------------------------------------------------------

# A case with a row "each" is run once for every row of its deck, that
# row taking the values of the file, and the first row that goes wrong
# is named.
run_case() {
    local kind=$1 name=rows/$1 case_file=$cases/$1
    local bench swing current deck problem indices=("") index run at cells=()
    local swing_problem="" current_problem="" run_status run_error run_problem

    problem=$(unparsed_lines "$case_file")
    if [ -n "$problem" ]; then
        echo "FAIL $name: ${problem%; }"
        return
    fi
    bench=$(case_values "$case_file" deck)
    swing=$(case_values "$case_file" swing)
    current=$(case_values "$case_file" current)
    case $bench in
        rows | pairs) ;;
        *) echo "FAIL $name: deck '$bench' is neither rows nor pairs"; return ;;
    esac
    if [ -z "$swing" ] || { [ "$bench" = rows ] && [ -z "$current" ]; }; then
        echo "FAIL $name: the case gives no swing or no current"
        return
    fi

    deck=$(deck_of "$bench")
    [ -f "$deck" ] || { echo "FAIL $name: benches/$bench.sp is missing"; return; }
    [ -f "$blocks" ] || { echo "FAIL $name: tests/cases/blocks_standin.sp is missing"; return; }
    command -v ngspice > /dev/null || { echo "FAIL $name: ngspice not found"; return; }
    command -v timeout > /dev/null || { echo "FAIL $name: timeout not found"; return; }
    if grep -q -i -E "$own_models_line" "$deck"; then
        echo "FAIL $name: benches/$bench.sp holds its own models or cells"
        return
    fi

    mapfile -t cells < <(expected_cells "$bench")
    if grep -q -E '^[[:space:]]*row:[[:space:]]*each([[:space:]]|$)' "$case_file"; then
        indices=("${!cells[@]}")
    fi

    for index in "${indices[@]}"; do
        run=$work_root/$kind
        at=""
        if [ -n "$index" ]; then
            run=$run/${cells[index]}
            at="at ${cells[index]}, "
        fi

        rm -rf "$run"
        mkdir -p "$run" || { echo "FAIL $name: cannot make $run"; return; }
        if ! write_standins "$case_file" "$bench" "$index" > "$run/standins.sp" 2> "$run/case_error"; then
            echo "FAIL $name: tests/cases/rows/$kind $(head -n 1 "$run/case_error")"
            return
        fi
        if ! run_standin_deck "$run" "$deck" 1.2 3.3 "$run/standins.sp" "$blocks"; then
            echo "FAIL $name: $at$run_problem"
            return
        fi

        judge_figure swing_v "$swing" "$swing_tolerance" "${swing_scale[$bench]}" "$run"
        [ -n "$swing_problem" ] || swing_problem=${figure_problem:+$at$figure_problem}
        if [ "$bench" = rows ]; then
            judge_figure current_ma "$current" "$current_tolerance" 1 "$run"
            [ -n "$current_problem" ] || current_problem=${figure_problem:+$at$figure_problem}
        fi
    done

    if [ -z "$swing_problem" ]; then
        echo "PASS $name/swing_v"
    else
        echo "FAIL $name/swing_v: $swing_problem"
    fi
    [ "$bench" = rows ] || return
    if [ -z "$current_problem" ]; then
        echo "PASS $name/current_ma"
    else
        echo "FAIL $name/current_ma: $current_problem"
    fi
}

# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

check_deck rows
check_deck pairs

found=no
for case_file in "$cases"/*; do
    [ -f "$case_file" ] || continue
    found=yes
    run_case "$(basename "$case_file")"
done
[ "$found" = yes ] || echo "FAIL rows/setup: no cases under tests/cases/rows"
exit 0
