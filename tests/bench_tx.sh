#!/bin/bash
# ======================================================================
# bench_tx.sh            Figures of the tx benches on stand-in slices
# ======================================================================
set -u

repo=$(cd "$(dirname "$0")/.." && pwd)
cases=$repo/tests/cases/bench
blocks=$repo/tests/cases/blocks_standin.sp
. "$repo/tests/cases_lib.sh"
work_root=${1:-$(mktemp -d "${TMPDIR:-/tmp}/bdrv-bench.XXXXXX")}
mkdir -p "$work_root" || exit 1

timeout_seconds=60
swing_tolerance=0.001
delay_tolerance=0.02
current_tolerance=0.01
vdd=1.2
iovdd=3.3

# The stand-ins drive each pad through 1 ohm into the 50 ohm arms of
# the standard load, so every level reaches the pads scaled by 100/102.
load_ohms=100
series_ohms=1

# Over the 80 ns burst D is high for half of the time, each ramp counting
# half to either level, and it passes 8 edges.
burst_ns=80
burst_high=0.5
burst_edges=8

# Rates of the decks' 1010 bursts (Mb/s), their ramps (ns) and the part
# of the settled swing that a burst must reach
rates=(400 500 600 700 800 1000 1200 1500)
ramp_ns=0.1
rate_fraction=0.8
rate_tolerance=0.5

# ngspice's step error on the lag's curve takes up to 1.3 mV off a burst
# at 1200 Mb/s, against 0.2 mV at reltol=1e-5.
burst_tolerance=0.002

# Each held pad is one point of the short current (pad, level of D)
short_points=("padn high" "padp high" "padp low" "padn low")
short_tolerance=0.01

# Step figures (mV) and the level with VDD off (V)
balance_tolerance=0.05
vddoff_tolerance=0.001

# The main transient, one operating point for each held pad (slice) or
# two for each pull of each pad (row), and the power-up transient
declare -A analyses=([slice]=6 [row]=10)

# Pulls of the row's resistance points, in the order the stand-in gives
# their conductances
drive_figures=(rup_padp_ohm rdown_padp_ohm rup_padn_ohm rdown_padn_ohm)
drive_tolerance=0.01

# Rows of the locked limits that each case is judged against, with the
# figure that each row reads
limits=$repo/signoff/bdrv.limits.toml
row_figures=(swing:swing_v vos_step:vos_step_mv vod_step:vod_step_mv vddoff:vddoff_v)

# ----------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------

styles=(plain island typea typeb typeb_x2)
slice_kinds=(high_larger low_larger stuck swapped missing_port no_cell fall_later rise_later edge_charge
             rate_inside rate_past short_first short_last short_stuck short_swapped
             balance_inside balance_past vddoff_high vddoff_below)
row_kinds=(high_larger low_larger stuck swapped missing_port no_cell fall_later rise_later edge_charge
           rate_inside rate_past balance_inside balance_past vddoff_high vddoff_below
           swing_inside swing_past drive_hand)

# Swing of the stand-in sources (V), or none where no figure may come out
declare -A source_swing=(
    [high_larger]=0.8
    [low_larger]=0.8
    [stuck]=-1.0
    [swapped]=-1.0
    [missing_port]=none
    [no_cell]=none
    [fall_later]=1.0
    [rise_later]=1.0
    [edge_charge]=1.0
    [rate_inside]=1.0
    [rate_past]=1.0
    [short_first]=-
    [short_last]=-
    [short_stuck]=-
    [short_swapped]=-
    [balance_inside]=1.09701
    [balance_past]=1.09599
    [vddoff_high]=1.0
    [vddoff_below]=1.0
    [swing_inside]=1.02102
    [swing_past]=1.01898
    [drive_hand]=-
)

# Delay of the stand-ins (ns), none where no figure may come out, and -
# where the stand-in sets no delay of its own
declare -A source_delay=(
    [high_larger]=-
    [low_larger]=-
    [stuck]=none
    [swapped]=20.0
    [missing_port]=none
    [no_cell]=none
    [fall_later]=1.1
    [rise_later]=1.1
    [edge_charge]=-
    [rate_inside]=-
    [rate_past]=-
    [short_first]=-
    [short_last]=-
    [short_stuck]=-
    [short_swapped]=-
    [balance_inside]=-
    [balance_past]=-
    [vddoff_high]=-
    [vddoff_below]=-
    [swing_inside]=-
    [swing_past]=-
    [drive_hand]=-
)

# IOVDD current of the stand-ins at D high and at D low (mA), none
# where no figure may come out, and - where it is not checked
declare -A source_current=(
    [high_larger]="7.0 3.0"
    [low_larger]="3.0 9.0"
    [stuck]="4.0 4.0"
    [swapped]="6.0 2.0"
    [missing_port]=none
    [no_cell]=none
    [fall_later]="5.0 3.0"
    [rise_later]="3.0 5.0"
    [edge_charge]="2.0 2.0"
    [rate_inside]="3.0 3.0"
    [rate_past]="3.0 3.0"
    [short_first]=-
    [short_last]=-
    [short_stuck]=-
    [short_swapped]=-
    [balance_inside]="3.0 3.0"
    [balance_past]="3.0 3.0"
    [vddoff_high]="3.0 3.0"
    [vddoff_below]="3.0 3.0"
    [swing_inside]="3.0 3.0"
    [swing_past]="3.0 3.0"
    [drive_hand]=-
)

# Capacitance that the stand-ins charge from IOVDD through every swing of
# D (pF)
declare -A source_edge_pf=(
    [edge_charge]=20
)

# Lag of the stand-ins' level behind D (ns), 0 where it follows D at
# once, none where no figure may come out, and - where the rate is not
# checked
declare -A source_lag=(
    [high_larger]=0
    [low_larger]=0
    [stuck]=0
    [swapped]=0
    [missing_port]=none
    [no_cell]=none
    [fall_later]=0
    [rise_later]=0
    [edge_charge]=0
    [rate_inside]=0.72
    [rate_past]=0.75
    [short_first]=-
    [short_last]=-
    [short_stuck]=-
    [short_swapped]=-
    [balance_inside]=-
    [balance_past]=-
    [vddoff_high]=-
    [vddoff_below]=-
    [swing_inside]=-
    [swing_past]=-
    [drive_hand]=-
)

# Pads of the stand-ins for the short current: wiring (normal, stuck at
# D high, or swapped), conductances of the PADP pull-up and pull-down
# and of the PADN pull-up and pull-down (mS), the static current from
# IOVDD and the core current from VDD, both into IOVSS (mA); none where
# no figure may come out, and - where it is not checked
declare -A source_short=(
    [high_larger]=-
    [low_larger]=-
    [stuck]=-
    [swapped]=-
    [missing_port]=none
    [no_cell]=none
    [fall_later]=-
    [rise_later]=-
    [edge_charge]=-
    [rate_inside]=-
    [rate_past]=-
    [short_first]="normal 5.5 4.5 3.5 6.5 2.0 1.0"
    [short_last]="normal 4.5 5.5 6.5 3.5 2.0 1.0"
    [short_stuck]="stuck 5.5 0 0 6.5 2.0 1.0"
    [short_swapped]="swapped 5.5 4.5 3.5 6.5 2.0 1.0"
    [balance_inside]=-
    [balance_past]=-
    [vddoff_high]=-
    [vddoff_below]=-
    [swing_inside]=-
    [swing_past]=-
    [drive_hand]=-
)

# Output common-mode step and swing step of the stand-ins (mV): "pads"
# and the four settled pad voltages (V) of a hand-worked case, PADP and
# PADN at D high and then at D low; or the steps at the sources, of which
# the swing step reaches the pads scaled as the levels; none where no
# figure may come out, and - where they are not checked. A stuck stand-in
# reads the sum of its two equal levels, and a swapped one reads as
# balanced.
declare -A source_balance=(
    [high_larger]="0 200"
    [low_larger]="0 200"
    [stuck]="0 2000"
    [swapped]="0 0"
    [missing_port]=none
    [no_cell]=none
    [fall_later]="0 0"
    [rise_later]="0 0"
    [edge_charge]="0 0"
    [rate_inside]="0 0"
    [rate_past]="0 0"
    [short_first]=-
    [short_last]=-
    [short_stuck]=-
    [short_swapped]=-
    [balance_inside]="pads 2.23625 1.11175 1.08725 2.16275"
    [balance_past]="pads 2.13725 1.06275 1.08825 2.21375"
    [vddoff_high]="0 0"
    [vddoff_below]="0 0"
    [swing_inside]="0 0"
    [swing_past]="0 0"
    [drive_hand]=-
)

# Level of the stand-in sources after the power-up with VDD off (V), none
# where no figure may come out, and - where it is not checked
declare -A source_vddoff=(
    [high_larger]=-0.8
    [low_larger]=-1.0
    [stuck]=1.0
    [swapped]=1.0
    [missing_port]=none
    [no_cell]=none
    [fall_later]=-1.0
    [rise_later]=-1.0
    [edge_charge]=-1.0
    [rate_inside]=-1.0
    [rate_past]=-1.0
    [short_first]=-
    [short_last]=-
    [short_stuck]=-
    [short_swapped]=-
    [balance_inside]=-0.5202
    [balance_past]=-0.4998
    [vddoff_high]=1.0
    [vddoff_below]=-4.0902
    [swing_inside]=-1.0
    [swing_past]=-1.0
    [drive_hand]=-
)

# Rows of row_figures that each stand-in must fail, and - where they are
# not judged
declare -A failing_rows=(
    [high_larger]="vod_step"
    [low_larger]="vod_step"
    [stuck]="swing vod_step vddoff"
    [swapped]="swing vddoff"
    [missing_port]=-
    [no_cell]=-
    [fall_later]=""
    [rise_later]=""
    [edge_charge]=""
    [rate_inside]=""
    [rate_past]=""
    [short_first]=-
    [short_last]=-
    [short_stuck]=-
    [short_swapped]=-
    [balance_inside]=""
    [balance_past]="vos_step vod_step vddoff"
    [vddoff_high]="vddoff"
    [vddoff_below]="vddoff"
    [swing_inside]=""
    [swing_past]="swing"
    [drive_hand]=-
)

# The row's swing row is higher than the slices', so every stand-in at
# 1.0 V fails it too
declare -A row_failing_rows=(
    [high_larger]="swing vod_step"
    [low_larger]="swing vod_step"
    [stuck]="swing vod_step vddoff"
    [swapped]="swing vddoff"
    [missing_port]=-
    [no_cell]=-
    [fall_later]="swing"
    [rise_later]="swing"
    [edge_charge]="swing"
    [rate_inside]="swing"
    [rate_past]="swing"
    [balance_inside]=""
    [balance_past]="vos_step vod_step vddoff"
    [vddoff_high]="swing vddoff"
    [vddoff_below]="swing vddoff"
    [swing_inside]=""
    [swing_past]="swing"
    [drive_hand]=-
)

# Conductances of the pulls of the row's stand-ins (mS), in the order of
# drive_figures; none where no figure may come out, and - where they are
# not checked
declare -A source_drive=(
    [missing_port]=none
    [no_cell]=none
    [drive_hand]="16.5 27.5 18.5 24.5"
)

number='^[+-]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][+-]?[0-9]+)?$'

# ----------------------------------------------------------------------
# One case
# ----------------------------------------------------------------------

run_case() {
    local style=$1 kind=$2
    local name=bench/${style}_$kind
    local deck=$repo/benches/tx_$style.sp
    local standin=$cases/${style}_$kind.sp
    local run=$work_root/${style}_$kind
    local status line value expected error values=() run_status run_error run_problem

    [ -f "$standin" ] || { echo "FAIL $name: tests/cases/bench/${style}_$kind.sp is missing"; return; }
    [ -f "$deck" ] || { echo "FAIL $name: benches/tx_$style.sp is missing"; return; }
    [ -f "$blocks" ] || { echo "FAIL $name: tests/cases/blocks_standin.sp is missing"; return; }
    command -v ngspice > /dev/null || { echo "FAIL $name: ngspice not found"; return; }
    command -v timeout > /dev/null || { echo "FAIL $name: timeout not found"; return; }

    # signoff drops a deck's kit model files and its own copies of cells,
    # which this test does not mimic; a .model line, as for the pad holds,
    # stays in the deck.
    if grep -q -i -E '^[[:space:]]*([.](lib|inc|include)[[:space:]]|[.]subckt[[:space:]]+bdrv_)' "$deck"; then
        echo "FAIL $name: benches/tx_$style.sp loads model files or holds its own cells"
        return
    fi

    # Test deck
    rm -rf "$run"
    mkdir -p "$run" || { echo "FAIL $name: cannot make $run"; return; }
    if ! run_standin_deck "$run" "$deck" "$vdd" "$iovdd" "$standin" "$blocks"; then
        echo "FAIL $name: $run_problem"
        return
    fi
    status=$run_status
    error=$run_error

    check_analyses "$name" "$kind" "$style" "$run" "$status" "$error"
    check_figure "$name" swing_v "${source_swing[$kind]}" "$swing_tolerance" \
        "$((load_ohms))/$((load_ohms + 2 * series_ohms))" "$run" "$status" "$error"
    check_figure "$name" delay_ns "${source_delay[$kind]}" "$delay_tolerance" 1 \
        "$run" "$status" "$error"
    check_figure "$name" current_ma "$(burst_current "$kind")" "$current_tolerance" 1 \
        "$run" "$status" "$error"
    check_rate "$name" "$kind" "$run" "$status" "$error"
    check_short "$name" "$kind" "$run" "$status" "$error"
    check_balance "$name" "$kind" "$run" "$status" "$error"
    check_figure "$name" vddoff_v "${source_vddoff[$kind]}" "$vddoff_tolerance" \
        "$((load_ohms))/$((load_ohms + 2 * series_ohms))" "$run" "$status" "$error"
    check_drive "$name" "$kind" "$style" "$run" "$status" "$error"
    check_rows "$name" "$kind" "$style" "$run" "$status" "$error"
}

# Slice or row
shape_of() {
    case $1 in
        *_x[0-9]*) echo row ;;
        *) echo slice ;;
    esac
}

# Cases of one style
kinds_of() {
    if [ "$(shape_of "$1")" = row ]; then
        echo "${row_kinds[@]}"
    else
        echo "${slice_kinds[@]}"
    fi
}

# Count of the analyses that ngspice ran, where the stand-in lets it run
check_analyses() {
    local name=$1 kind=$2 style=$3 run=$4 status=$5 error=$6 count expected
    expected=${analyses[$(shape_of "$style")]}
    [ "${source_swing[$kind]}" = none ] && return
    if [ "$status" -ne 0 ]; then
        echo "FAIL $name/analyses: ngspice exited $status ($error)"
        return
    fi
    count=$(grep -c '^Doing analysis at TEMP' "$run/stdout")
    if [ "$count" -eq "$expected" ]; then
        echo "PASS $name/analyses"
    else
        echo "FAIL $name/analyses: ngspice ran $count analyses, $expected expected"
    fi
}

# Common-mode step and swing step, from four pads or from the sources
check_balance() {
    local name=$1 kind=$2 run=$3 status=$4 error=$5
    local spec=${source_balance[$kind]} vos vod
    local scale="$((load_ohms))/$((load_ohms + 2 * series_ohms))"
    case $spec in
        -)
            return
            ;;
        none)
            check_figure "$name" vos_step_mv none 0 1 "$run" "$status" "$error"
            check_figure "$name" vod_step_mv none 0 1 "$run" "$status" "$error"
            return
            ;;
        pads\ *)
            read -r vos vod <<< "$(hand_balance ${spec#pads })"
            scale=1
            ;;
        *)
            read -r vos vod <<< "$spec"
            ;;
    esac
    check_figure "$name" vos_step_mv "$vos" "$balance_tolerance" 1 "$run" "$status" "$error"
    check_figure "$name" vod_step_mv "$vod" "$balance_tolerance" "$scale" "$run" "$status" "$error"
}

# Both steps (mV) from the settled pads at D high and at D low: the
# change of their mid-point, and the change of their distance
hand_balance() {
    awk -v padp_high="$1" -v padn_high="$2" -v padp_low="$3" -v padn_low="$4" '
        function magnitude(x) { return x < 0 ? -x : x }
        BEGIN {
            common = (padp_high + padn_high) / 2 - (padp_low + padn_low) / 2
            swing = magnitude(padp_high - padn_high) - magnitude(padp_low - padn_low)
            printf "%.6f %.6f", magnitude(common) * 1e3, magnitude(swing) * 1e3
        }'
}

# Bounds of one row of the locked limits, "-" where it has none; status 1
# when the row is not there
row_limits() {
    awk -v row="$1" '
        /^[[:space:]]*\[/ { inside = 0 }
        /^[[:space:]]*name[[:space:]]*=/ {
            value = $0
            sub(/^[^=]*=[[:space:]]*/, "", value)
            gsub(/"/, "", value)
            inside = (value == row)
            if (inside) found++
        }
        inside && /^[[:space:]]*min[[:space:]]*=/ { low = $3 }
        inside && /^[[:space:]]*max[[:space:]]*=/ { high = $3 }
        END {
            if (found != 1) exit 1
            printf "%s %s\n", (low == "" ? "-" : low), (high == "" ? "-" : high)
        }' "$limits"
}

# The rows of row_figures that the printed figures fail, against those
# that the stand-in must fail
check_rows() {
    local name=$1 kind=$2 style=$3 run=$4 status=$5 error=$6
    local expected pair row figure bounds low high value values=() failing=()
    if [ "$(shape_of "$style")" = row ]; then
        expected=${row_failing_rows[$kind]}
    else
        expected=${failing_rows[$kind]}
    fi
    [ "$expected" = - ] && return
    [ -f "$limits" ] || { echo "FAIL $name/rows: signoff/bdrv.limits.toml is missing"; return; }

    for pair in "${row_figures[@]}"; do
        row=${pair%%:*}
        figure=${pair#*:}
        if ! bounds=$(row_limits "${row}_$style"); then
            echo "FAIL $name/rows: no single row ${row}_$style in signoff/bdrv.limits.toml"
            return
        fi
        read -r low high <<< "$bounds"
        mapfile -t values < <(printed_values "$run/stdout" "$figure")
        if ! value=$(single_figure "$name" "rows" "$status" "$error" "${values[@]}"); then
            echo "$value ($figure)"
            return
        fi
        if awk -v value="$value" -v low="$low" -v high="$high" \
            'BEGIN { exit !((low != "-" && value < low + 0) || (high != "-" && value > high + 0)) }'; then
            failing+=("$row")
        fi
    done

    if [ "${failing[*]}" = "$expected" ]; then
        echo "PASS $name/rows"
    else
        echo "FAIL $name/rows: fails ${failing[*]:-no row}, expected ${expected:-no row}"
    fi
}

# Swing of each burst and the highest rate that passes. A stand-in whose
# settled swing is not positive passes no rate.
check_rate() {
    local name=$1 kind=$2 run=$3 status=$4 error=$5
    local lag=${source_lag[$kind]} swing=${source_swing[$kind]} rate ratio expected=0
    local scale="$((load_ohms))/$((load_ohms + 2 * series_ohms))"
    case $lag in
        -)
            return
            ;;
        none)
            check_figure "$name" rate_mbps none 0 1 "$run" "$status" "$error"
            return
            ;;
    esac

    for rate in "${rates[@]}"; do
        ratio=$(burst_ratio "$rate" "$lag")
        if awk -v lag="$lag" 'BEGIN { exit !(lag > 0) }'; then
            check_figure "$name" "swing_$rate" "$(awk -v swing="$swing" -v ratio="$ratio" \
                'BEGIN { printf "%.6f", swing * ratio }')" "$burst_tolerance" "$scale" \
                "$run" "$status" "$error"
        fi
        if awk -v swing="$swing" -v ratio="$ratio" -v fraction="$rate_fraction" \
            'BEGIN { exit !(swing > 0 && ratio >= fraction) }'; then
            expected=$rate
        fi
    done
    check_figure "$name" rate_mbps "$expected" "$rate_tolerance" 1 "$run" "$status" "$error"
}

# Peak of a stand-in's level in a settled 1010 burst, over its settled
# swing. The ramps of D turn the lag's response to a square wave into
# its mean over one ramp width, and the peak is the highest such mean.
burst_ratio() {
    local rate=$1 lag=$2
    awk -v bit="$(awk -v rate="$rate" 'BEGIN { printf "%.9f", 1000 / rate }')" \
        -v tau="$lag" -v ramp="$ramp_ns" '
        function tanh(x) { return (exp(2 * x) - 1) / (exp(2 * x) + 1) }
        BEGIN {
            if (tau <= 0) { printf "%.6f", 1; exit }
            peak = tanh(bit / (2 * tau))
            step = 1 + peak
            start = -tau * log(2 / (step * (1 + exp((ramp - bit) / tau))))
            if (start < 0) start = 0
            if (start > ramp) start = ramp
            area = (ramp - 2 * start) - step * tau * exp(-bit / tau) * (exp((ramp - start) / tau) - 1) \
                + step * tau * (1 - exp(-start / tau))
            printf "%.6f", area / ramp
        }'
}

# Resistance of each pull of the row, the inverse of its conductance.
# A slice prints none.
check_drive() {
    local name=$1 kind=$2 style=$3 run=$4 status=$5 error=$6
    local spec=${source_drive[$kind]:--} figure index conductances
    [ "$(shape_of "$style")" = row ] || return
    case $spec in
        -)
            return
            ;;
        none)
            for figure in "${drive_figures[@]}"; do
                check_figure "$name" "$figure" none 0 1 "$run" "$status" "$error"
            done
            return
            ;;
    esac

    read -r -a conductances <<< "$spec"
    for index in "${!drive_figures[@]}"; do
        check_figure "$name" "${drive_figures[index]}" \
            "$(awk -v millisiemens="${conductances[index]}" 'BEGIN { printf "%.6f", 1000 / millisiemens }')" \
            "$drive_tolerance" 1 "$run" "$status" "$error"
    done
}

# Every held pad and the largest of them
check_short() {
    local name=$1 kind=$2 run=$3 status=$4 error=$5
    local spec=${source_short[$kind]} point pad level value largest="" figure
    case $spec in
        -)
            return
            ;;
        none)
            for figure in short_padn_high short_padp_high short_padp_low short_padn_low short_ma; do
                check_figure "$name" "$figure" none 0 1 "$run" "$status" "$error"
            done
            return
            ;;
    esac

    for point in "${short_points[@]}"; do
        read -r pad level <<< "$point"
        value=$(short_current "$spec" "$pad" "$level")
        check_figure "$name" "short_${pad}_$level" "$value" "$short_tolerance" 1 \
            "$run" "$status" "$error"
        largest=$(awk -v value="$value" -v largest="$largest" \
            'BEGIN { printf "%.6f", (largest == "" || value > largest) ? value : largest }')
    done
    check_figure "$name" short_ma "$largest" "$short_tolerance" 1 "$run" "$status" "$error"
}

# Rail current of one held pad (mA). The pad is held at the rail opposite
# the level that D asks of it, and the current is that of the other rail.
# The other pad reaches the held one through both arms of the load.
short_current() {
    local spec=$1 pad=$2 level=$3 wiring up_p down_p up_n down_n static core
    read -r wiring up_p down_p up_n down_n static core <<< "$spec"
    awk -v wiring="$wiring" -v up_p="$up_p" -v down_p="$down_p" -v up_n="$up_n" \
        -v down_n="$down_n" -v static="$static" -v core="$core" -v pad="$pad" -v level="$level" \
        -v iovdd="$iovdd" -v load_ms="$(awk -v ohms="$load_ohms" 'BEGIN { print 1000 / ohms }')" '
        BEGIN {
            high = (level == "high")

            # Conductance of each pull-up and pull-down that D turns on
            if (wiring == "stuck") {
                p_up = up_p; p_down = 0; n_up = 0; n_down = down_n
            } else {
                p_up = up_p * high; p_down = down_p * (1 - high)
                n_up = up_n * (1 - high); n_down = down_n * high
            }
            if (wiring == "swapped") {
                swap = p_up; p_up = n_up; n_up = swap
                swap = p_down; p_down = n_down; n_down = swap
            }

            # Held pad and the other one
            if (pad == "padp") {
                held_up = p_up; held_down = p_down; other_up = n_up; other_down = n_down
                held = high ? 0 : iovdd
            } else {
                held_up = n_up; held_down = n_down; other_up = p_up; other_down = p_down
                held = high ? iovdd : 0
            }
            other = (other_up * iovdd + load_ms * held) / (other_up + other_down + load_ms)

            if (held == iovdd)
                current = held_down * held + other_down * other + core
            else
                current = held_up * (iovdd - held) + other_up * (iovdd - other)
            printf "%.6f", current + static
        }'
}

# Mean IOVDD current of a stand-in over the burst (mA), or none
burst_current() {
    local kind=$1 high low
    case ${source_current[$kind]} in
        none | -)
            echo "${source_current[$kind]}"
            return
            ;;
    esac
    read -r high low <<< "${source_current[$kind]}"
    awk -v high="$high" -v low="$low" -v share="$burst_high" -v edges="$burst_edges" \
        -v window="$burst_ns" -v edge_pf="${source_edge_pf[$kind]:-0}" -v vdd="$vdd" \
        'BEGIN { printf "%.6f", low + (high - low) * share + edge_pf * vdd * edges / window }'
}

# One figure of a run: its single value against the stand-in's, scaled,
# or no value at all where none is expected
check_figure() {
    local name=$1 figure=$2 source=$3 tolerance=$4 scale=$5 run=$6 status=$7 error=$8
    local value expected values=()
    [ "$source" = - ] && return

    mapfile -t values < <(printed_values "$run/stdout" "$figure")

    if [ "$source" = none ]; then
        if ! value=$(garbled_figure "${values[@]}"); then
            echo "FAIL $name/$figure: garbled input still gave $figure = $value"
        else
            echo "PASS $name/$figure"
        fi
        return
    fi

    if ! value=$(single_figure "$name" "$figure" "$status" "$error" "${values[@]}"); then
        echo "$value"
        return
    fi

    expected=$(awk -v source="$source" -v scale="$scale" \
        'BEGIN { split(scale, part, "/"); factor = part[1] / (part[2] == "" ? 1 : part[2]); printf "%.6f", source * factor }')
    if awk -v got="$value" -v want="$expected" -v tolerance="$tolerance" \
        'BEGIN { difference = got - want; exit !(difference <= tolerance && -difference <= tolerance) }'; then
        echo "PASS $name/$figure"
    else
        echo "FAIL $name/$figure: $figure = $value, expected $expected within $tolerance"
    fi
}

# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

for style in "${styles[@]}"; do
    for kind in $(kinds_of "$style"); do
        run_case "$style" "$kind"
    done
done

# A stand-in that no case reads would pass unnoticed
for standin in "$cases"/*; do
    [ -e "$standin" ] || continue
    file=$(basename "$standin")
    stem=${file%.sp}
    known=no
    for style in "${styles[@]}"; do
        for kind in $(kinds_of "$style"); do
            [ "$file" = "${style}_$kind.sp" ] && known=yes
        done
    done
    [ "$known" = yes ] || echo "FAIL bench/$stem: tests/cases/bench/$file belongs to no case"
done
exit 0
