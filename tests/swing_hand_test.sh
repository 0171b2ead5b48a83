#!/bin/bash
# ======================================================================
# swing_hand_test.sh     Cases of the hand check of the swing
# ======================================================================
set -eu

repo=$(cd "$(dirname "$0")/.." && pwd)
cases=$repo/tests/cases/swing_hand
tool=$repo/tests/swing_hand.py
python=${PYTHON_EXE:-/opt/eda/bin/python3}
extracted=$repo/build/extracted/bdrv_slice_typeb.spice
work_root=${1:-$(mktemp -d "${TMPDIR:-/tmp}/bdrv-swing.XXXXXX")}
mkdir -p "$work_root"
. "$repo/tests/cases_lib.sh"

# The extracted slice runs a 122 ns transient of about 40 s
timeout_seconds=300
cell=bdrv_slice_typeb
keys='fixture|netlist|ngspice|swing|deck|status|message'

# ----------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------

# Netlist of a case: a stand-in, a truncated stand-in, the repository's
# extraction, or none
case_netlist() {
    local dir=$1 fixture=$2 kind=$3
    case $kind in
        missing)
            echo "$dir/missing.spice"
            ;;
        extracted)
            [ -f "$extracted" ] || return 1
            echo "$extracted"
            ;;
        truncated)
            fixture_script "$dir" "$dir/standin.spice" "$fixture" || return 1
            head -n 4 "$dir/standin.spice" > "$dir/truncated.spice"
            echo "$dir/truncated.spice"
            ;;
        "")
            fixture_script "$dir" "$dir/standin.spice" "$fixture" || return 1
            echo "$dir/standin.spice"
            ;;
        *)
            return 1
            ;;
    esac
}

# Bias cell and termination that the bench deck places beside the slice:
# extracted beside an extracted slice, ideal beside a stand-in. A missing
# file is passed on, so that the check fails on it.
case_neighbours() {
    case $1 in
        extracted)
            echo "$repo/build/extracted/bdrv_bias.spice $repo/build/extracted/bdrv_term.spice"
            ;;
        *)
            echo "$repo/tests/cases/blocks_standin.sp"
            ;;
    esac
}

# ngspice of a case: the real one, or a wrapper that spoils its output
case_ngspice() {
    local dir=$1 kind=$2 real
    real=$(command -v ngspice) || return 1
    case $kind in
        "")
            echo "$real"
            return
            ;;
        silent)
            printf '#!/bin/bash\nexit 0\n' > "$dir/ngspice"
            ;;
        garbled_sweep)
            printf '#!/bin/bash\n"%s" "$@" || exit\n%s\n' "$real" \
                'sed -i "5s/.*/ 4.0e-02 nan nan/" sweep_high.txt' > "$dir/ngspice"
            ;;
        garbled_bench)
            printf '#!/bin/bash\n"%s" "$@" | %s\nexit "${PIPESTATUS[0]}"\n' "$real" \
                'sed "s/^swing_v .*/swing_v = settled/"' > "$dir/ngspice"
            ;;
        *)
            return 1
            ;;
    esac
    chmod +x "$dir/ngspice"
    echo "$dir/ngspice"
}

# ----------------------------------------------------------------------
# One case
# ----------------------------------------------------------------------

run_case() {
    local name=$1 file=$cases/$1 dir=$work_root/$1
    local fixture netlist_kind ngspice_kind swing deck statuses message
    local netlist ngspice status problem neighbour
    local -a command
    mkdir -p "$dir"

    problem=$(unparsed_lines "$file")
    if [ -n "$problem" ]; then
        echo "FAIL swing_hand/$name: ${problem%; }"
        return 0
    fi
    fixture=$(case_values "$file" fixture)
    netlist_kind=$(case_values "$file" netlist)
    ngspice_kind=$(case_values "$file" ngspice)
    swing=$(case_values "$file" swing)
    deck=$(case_values "$file" deck)
    statuses=$(case_values "$file" status)
    message=$(case_values "$file" message)

    if [ -z "$statuses" ] || [ -z "$message" ]; then
        echo "FAIL swing_hand/$name: the case gives no status or no message"
        return 0
    fi
    case $netlist_kind in
        missing | extracted) ;;
        *)
            if [ -z "$fixture" ]; then
                echo "FAIL swing_hand/$name: the case gives no fixture for its stand-in"
                return 0
            fi
            ;;
    esac
    if [ -n "$swing" ] && [ -n "$deck" ] || [ -z "$swing$deck" ]; then
        echo "FAIL swing_hand/$name: the case must give exactly one of swing and deck"
        return 0
    fi

    # Inputs
    if ! netlist=$(case_netlist "$dir" "$fixture" "$netlist_kind"); then
        if [ "$netlist_kind" = extracted ]; then
            echo "FAIL swing_hand/$name: no build/extracted/$cell.spice; make characterise extracts it"
        else
            echo "FAIL swing_hand/$name: the netlist was not written (see $dir)"
        fi
        return 0
    fi
    if ! ngspice=$(case_ngspice "$dir" "$ngspice_kind"); then
        echo "FAIL swing_hand/$name: no ngspice of kind '${ngspice_kind:-real}'"
        return 0
    fi
    command=("$python" -B "$tool" --cell "$cell" --netlist "$netlist" --work "$dir/run"
             --limits "$repo/signoff/bdrv.limits.toml" --ngspice "$ngspice")
    if [ -n "$deck" ]; then
        command+=(--deck "$repo/$deck")
        for neighbour in $(case_neighbours "$netlist_kind"); do
            command+=(--include "$neighbour")
        done
    else
        command+=(--swing "$swing")
    fi

    # Run
    status=0
    (cd "$repo" && timeout "$timeout_seconds" "${command[@]}" \
        > "$dir/out" 2> "$dir/err" < /dev/null) || status=$?
    problem=$(status_problem "$status" "$statuses" "$dir/out" check)
    if [ -z "$problem" ] && ! grep -q -F -e "$message" "$dir/out"; then
        problem="no line holds '$message' ($(tail -n 1 "$dir/out"))"
    fi
    if [ -n "$problem" ]; then
        echo "FAIL swing_hand/$name: $problem"
    else
        echo "PASS swing_hand/$name"
    fi
}

# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

if ! require_python swing_hand; then
    exit 0
fi
run_cases swing_hand
exit 0
