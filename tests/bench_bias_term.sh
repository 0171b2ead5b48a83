#!/bin/bash
# ======================================================================
# bench_bias_term.sh     Figures of the bias and termination benches
# ======================================================================
set -u

repo=$(cd "$(dirname "$0")/.." && pwd)
. "$repo/tests/cases_lib.sh"
cases=$repo/tests/cases/bias_term
work_root=${1:-$(mktemp -d "${TMPDIR:-/tmp}/bdrv-bias-term.XXXXXX")}
mkdir -p "$work_root" || exit 1

timeout_seconds=60
vdd=1.2
iovdd=3.3

drop_tolerance=0.05
current_tolerance=0.05
startup_tolerance=0.005
ripple_tolerance=0.05
r_tolerance=0.01
bw_tolerance=0.001

# Timing of benches/bias.sp: the IOVDD ramp, the start, bit and edge of
# the 1010 burst and the windows of the settled and ripple figures (s),
# the bits of the burst and those before the ripple window
ramp=1e-6
burst_start=10e-6
bit=2.5e-9
edge=0.1e-9
burst_bits=12
settling_bits=4
settled_from=9e-6
settled_to=9.9e-6
ripple_from=10.01e-6
ripple_to=10.03e-6
slices=8

# Standard load and drive of benches/term.sp: each pad and the centre
# tap to IOVSS (F), the common-mode resistor (ohm) and the frequency of
# the reference level (Hz)
pad_capacitance=2e-12
tap_capacitance=10e-12
common_ohms=1e6
low_hz=1e6

# ----------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------

bias_kinds=(nominal ripple_down drop_past current_past startup_past ripple_past
    leakage row_load no_cell no_slice no_term missing_port slice_missing_port)
term_kinds=(nominal unequal r_high r_low bw_past no_cell missing_port)

# Bias stand-ins: feed, load and bleed resistance (ohm, 0 where there is
# none), decoupling (F), the coupling of each slice to VBIAS (F), the
# step that drives it at a rising D (V) and a current drawn from IOVDD
# besides (A); none where no figure may come out
declare -A bias_standin=(
    [nominal]="50e3 10e6 100e3 10e-12 0.05e-12 1 0"
    [ripple_down]="50e3 10e6 100e3 10e-12 0.05e-12 -1 0"
    [drop_past]="50e3 3.18e6 100e3 10e-12 0.05e-12 1 0"
    [current_past]="50e3 10e6 32.8e3 10e-12 0.05e-12 1 0"
    [startup_past]="50e3 10e6 100e3 19.6e-12 0.05e-12 1 0"
    [ripple_past]="50e3 10e6 100e3 10e-12 0.0675e-12 1 0"
    [leakage]="50e3 0 0 10e-12 0.05e-12 1 -0.3e-9"
    [row_load]="50e3 10e6 100e3 10e-12 0.05e-12 0.97561 0"
    [no_cell]=none
    [no_slice]=none
    [no_term]=none
    [missing_port]=none
    [slice_missing_port]=none
)

# The row_load kick follows the pads, whose edges the bench's step
# control integrates about 0.4 percent high (38.39 mV against 38.22 mV,
# and 38.22 mV with a 2 ps step bound). Its 0.5 mV still tells a row on
# one termination (38.2 mV) from slices on loads of their own (32.7 mV).
declare -A bias_ripple_tolerance=(
    [row_load]=0.5
)

# Termination stand-ins: arm resistances (ohm) and the capacitance
# between the pads (F); none where no figure may come out
declare -A term_standin=(
    [nominal]="50 50 0"
    [unequal]="70 30 0"
    [r_high]="58 58 0"
    [r_low]="42 42 0"
    [bw_past]="50 50 0.6e-12"
    [no_cell]=none
    [missing_port]=none
)

number='^[+-]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][+-]?[0-9]+)?$'

# ----------------------------------------------------------------------
# Figures of the stand-ins
# ----------------------------------------------------------------------

# Drop (mV), current (uA), start-up (us) and ripple (mV) of a linear bias
# stand-in. VBIAS is a first-order lag of the IOVDD ramp, scaled by the
# divider, and every edge of D steps it by the coupled charge, which then
# decays with the same time constant. Drop and current are those of the
# operating point, rounded to 1 uV and 1 nA, as the bench gives them.
bias_figures() {
    awk -v feed="$1" -v load="$2" -v bleed="$3" -v decoupling="$4" -v kick="$5" \
        -v step="$6" -v leak="$7" -v iovdd="$iovdd" -v ramp="$ramp" -v start="$burst_start" \
        -v bit="$bit" -v edge="$edge" -v settled_from="$settled_from" \
        -v settled_to="$settled_to" -v ripple_from="$ripple_from" \
        -v ripple_to="$ripple_to" -v bits="$burst_bits" -v skipped="$settling_bits" \
        -v slices="$slices" '
        function before(t) { return final * (1 - lag * exp(-t / tau)) }
        function level(t,   k, sum) {
            sum = before(t)
            for (k = 0; k < bits; k++)
                if (start + k * bit + edge / 2 <= t)
                    sum += (k % 2 == 0 ? 1 : -1) * jump * exp(-(t - start - k * bit - edge / 2) / tau)
            return sum
        }
        # awk has no floor, and int() rounds down only above zero
        function given(value) { return int(value * 1e3 + 1e6 + 0.5) / 1e3 - 1e3 }
        BEGIN {
            final = load > 0 ? iovdd * load / (feed + load) : iovdd
            capacitance = decoupling + slices * kick
            tau = (load > 0 ? feed * load / (feed + load) : feed) * capacitance
            lag = tau / ramp * (exp(ramp / tau) - 1)
            jump = slices * kick * step / capacitance

            settled = final * (1 - lag * tau * (exp(-settled_from / tau) - exp(-settled_to / tau)) \
                / (settled_to - settled_from))
            drop = given((iovdd - final) * 1e3)
            current = given(((iovdd - final) / feed + (bleed > 0 ? iovdd / bleed : 0) + leak) * 1e6)
            startup = -tau * log((1 - 0.99 * settled / final) / lag) * 1e6

            high = level(ripple_from)
            low = high
            for (k = skipped; k < bits; k++) {
                value = level(start + k * bit + edge)
                if (value > high) high = value
                if (value < low) low = value
            }
            value = level(ripple_to)
            if (value > high) high = value
            if (value < low) low = value

            printf "%.6f %.6f %.6f %.6f\n", drop, current, startup, (high - low) * 1e3
        }'
}

# Resistance (ohm) and bandwidth (GHz) of a termination stand-in into the
# standard load. The pads, each with its arm and its 2 pF, and the centre
# tap with its 10 pF and the common-mode resistor are solved as a complex
# network driven by 1 A, and the -3 dB point is bisected on a log scale.
term_figures() {
    awk -v positive="$1" -v negative="$2" -v across="$3" -v pad="$pad_capacitance" \
        -v tap="$tap_capacitance" -v common="$common_ohms" -v low="$low_hz" '
        function multiply(ar, ai, br, bi) { real = ar * br - ai * bi; imag = ar * bi + ai * br }
        function divide(ar, ai, br, bi,   norm) {
            norm = br * br + bi * bi
            real = (ar * br + ai * bi) / norm
            imag = (ai * br - ar * bi) / norm
        }
        function impedance(frequency,   w, gp, gn, tr, ti, ar, ai, dr, di, br, bi, nr, ni, er, ei) {
            w = 2 * 3.14159265358979 * frequency
            gp = 1 / positive
            gn = 1 / negative
            tr = gp + gn + 1 / common
            ti = w * tap

            # Centre tap eliminated: each pad sees its arm less what the
            # tap returns, and the pads couple through the tap and across
            divide(gp * gp, 0, tr, ti); ar = gp - real; ai = w * (pad + across) - imag
            divide(gn * gn, 0, tr, ti); dr = gn - real; di = w * (pad + across) - imag
            divide(gp * gn, 0, tr, ti); br = -real; bi = -w * across - imag

            nr = ar + dr + 2 * br
            ni = ai + di + 2 * bi
            multiply(ar, ai, dr, di); er = real; ei = imag
            multiply(br, bi, br, bi); er -= real; ei -= imag
            divide(nr, ni, er, ei)
            return sqrt(real * real + imag * imag)
        }
        BEGIN {
            level = impedance(low) / sqrt(2)
            lower = log(low)
            upper = log(100e9)
            for (i = 0; i < 100; i++) {
                middle = (lower + upper) / 2
                if (impedance(exp(middle)) > level) lower = middle
                else upper = middle
            }
            printf "%.6f %.6f\n", positive + negative, exp(middle) / 1e9
        }'
}

# ----------------------------------------------------------------------
# One run
# ----------------------------------------------------------------------

# Test deck of one case in its own run folder, and ngspice on it. A run
# that gives nothing to measure leaves its reason in run_problem; else
# run_status and run_error describe how ngspice ended.
simulate() {
    local deck=$1 standin=$2 run=$3
    run_problem=""

    rm -rf "$run"
    mkdir -p "$run" || { run_problem="cannot make $run"; return 1; }
    run_standin_deck "$run" "$deck" "$vdd" "$iovdd" "$standin"
}

# One figure of a run: its single value against the stand-in's, or no
# value at all where none is expected
check_figure() {
    local name=$1 figure=$2 expected=$3 tolerance=$4 run=$5
    local value values=()
    [ "$expected" = - ] && return

    mapfile -t values < <(printed_values "$run/stdout" "$figure")

    if [ "$expected" = none ]; then
        if ! value=$(garbled_figure "${values[@]}"); then
            echo "FAIL $name/$figure: garbled input still gave $figure = $value"
        else
            echo "PASS $name/$figure"
        fi
        return
    fi

    if ! value=$(single_figure "$name" "$figure" "$run_status" "$run_error" "${values[@]}"); then
        echo "$value"
        return
    fi

    # signoff refuses a figure that meets a lone max only by being negative
    if awk -v got="$value" -v want="$expected" 'BEGIN { exit !(got < 0 && want >= 0) }'; then
        echo "FAIL $name/$figure: $figure = $value is negative, expected $expected"
        return
    fi

    if awk -v got="$value" -v want="$expected" -v tolerance="$tolerance" \
        'BEGIN { difference = got - want; exit !(difference <= tolerance && -difference <= tolerance) }'; then
        echo "PASS $name/$figure"
    else
        echo "FAIL $name/$figure: $figure = $value, expected $expected within $tolerance"
    fi
}

# ----------------------------------------------------------------------
# One case
# ----------------------------------------------------------------------

# A case that cannot run fails every figure it would have checked
fail_all() {
    local name=$1 reason=$2 figure
    shift 2
    for figure in "$@"; do
        echo "FAIL $name/$figure: $reason"
    done
}

# Tools and the deck of a bench, or the reason that a case cannot run
setup_problem() {
    local bench=$1 deck=$repo/benches/$1.sp
    if [ ! -f "$deck" ]; then
        echo "benches/$bench.sp is missing"
    elif ! command -v ngspice > /dev/null; then
        echo "ngspice not found"
    elif ! command -v timeout > /dev/null; then
        echo "timeout not found"
    elif grep -q -i -E '^[[:space:]]*([.](lib|inc|include|model)[[:space:]]|[.]subckt[[:space:]]+bdrv_)' "$deck"; then
        # signoff drops a deck's own models and cells, which this test does not mimic
        echo "benches/$bench.sp holds its own models or cells"
    fi
}

run_bias_case() {
    local kind=$1
    local name=bias_term/bias_$kind
    local standin=$cases/bias_$kind.sp
    local run=$work_root/bias_$kind
    local figures=(drop_mv current_ua startup_us ripple_mv)
    local tolerances=("$drop_tolerance" "$current_tolerance" "$startup_tolerance"
        "${bias_ripple_tolerance[$kind]:-$ripple_tolerance}")
    local problem parameters=() expected=() index

    [ -f "$standin" ] || { fail_all "$name" "tests/cases/bias_term/bias_$kind.sp is missing" "${figures[@]}"; return; }
    problem=$(setup_problem bias)
    [ -z "$problem" ] || { fail_all "$name" "$problem" "${figures[@]}"; return; }

    if [ "${bias_standin[$kind]}" = none ]; then
        expected=(none none none none)
    else
        read -r -a parameters <<< "${bias_standin[$kind]}"
        read -r -a expected <<< "$(bias_figures "${parameters[@]}")"
    fi

    if ! simulate "$repo/benches/bias.sp" "$standin" "$run"; then
        fail_all "$name" "$run_problem" "${figures[@]}"
        return
    fi
    for index in "${!figures[@]}"; do
        check_figure "$name" "${figures[index]}" "${expected[index]}" "${tolerances[index]}" "$run"
    done
}

run_term_case() {
    local kind=$1
    local name=bias_term/term_$kind
    local standin=$cases/term_$kind.sp
    local run=$work_root/term_$kind
    local figures=(r_ohm bw_ghz)
    local tolerances=("$r_tolerance" "$bw_tolerance")
    local problem parameters=() expected=() index

    [ -f "$standin" ] || { fail_all "$name" "tests/cases/bias_term/term_$kind.sp is missing" "${figures[@]}"; return; }
    problem=$(setup_problem term)
    [ -z "$problem" ] || { fail_all "$name" "$problem" "${figures[@]}"; return; }

    if [ "${term_standin[$kind]}" = none ]; then
        expected=(none none)
    else
        read -r -a parameters <<< "${term_standin[$kind]}"
        read -r -a expected <<< "$(term_figures "${parameters[@]}")"
    fi

    if ! simulate "$repo/benches/term.sp" "$standin" "$run"; then
        fail_all "$name" "$run_problem" "${figures[@]}"
        return
    fi
    for index in "${!figures[@]}"; do
        check_figure "$name" "${figures[index]}" "${expected[index]}" "${tolerances[index]}" "$run"
    done
}

# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

for kind in "${bias_kinds[@]}"; do
    run_bias_case "$kind"
done
for kind in "${term_kinds[@]}"; do
    run_term_case "$kind"
done

# A stand-in that no case reads would pass unnoticed
for standin in "$cases"/*; do
    [ -e "$standin" ] || continue
    file=$(basename "$standin")
    known=no
    for kind in "${bias_kinds[@]}"; do
        [ "$file" = "bias_$kind.sp" ] && known=yes
    done
    for kind in "${term_kinds[@]}"; do
        [ "$file" = "term_$kind.sp" ] && known=yes
    done
    [ "$known" = yes ] || echo "FAIL bias_term/${file%.sp}: tests/cases/bias_term/$file belongs to no case"
done
exit 0
