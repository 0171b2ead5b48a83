#!/bin/bash
# ======================================================================
# datasheet_test.sh      Cases of the datasheet generator
# ======================================================================
set -u

repo=$(cd "$(dirname "$0")/.." && pwd)
cases=$repo/tests/cases/datasheet
sample=$cases/sample
generator=$repo/gen/datasheet.py
python=${PYTHON_EXE:-/opt/eda/bin/python3}
work_root=${1:-$(mktemp -d "${TMPDIR:-/tmp}/bdrv-datasheet.XXXXXX")}
mkdir -p "$work_root" || exit 1
. "$repo/tests/cases_lib.sh" || exit 1

timeout_seconds=60

keys='values|table|report|drive|choice|ballast|status|line|message'

pictures=(bdrv_slice_plain bdrv_slice_island bdrv_slice_typea bdrv_slice_typeb
          bdrv_bias bdrv_term tx_typeb_tt)

# ----------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------

# Copy of a sample file with the case's edit: sample, missing,
# drop PREFIX (lines starting with it), append LINE, header LINE or
# swap OLD|NEW (the first OLD in the file)
edited_copy() {
    local source=$1 target=$2 edit=$3 kind argument
    kind=${edit%% *}
    argument=${edit#"$kind"}
    argument=${argument# }
    case $kind in
        sample)
            cp "$source" "$target"
            ;;
        missing)
            rm -f "$target"
            ;;
        drop)
            [ -n "$argument" ] || return 1
            grep -v -F -e "$argument" "$source" > "$target"
            [ "$(wc -l < "$target")" -lt "$(wc -l < "$source")" ]
            ;;
        append)
            [ -n "$argument" ] || return 1
            { cat "$source"; printf '%s\n' "$argument"; } > "$target"
            ;;
        header)
            [ -n "$argument" ] || return 1
            { printf '%s\n' "$argument"; tail -n +2 "$source"; } > "$target"
            ;;
        swap)
            [[ $argument == *"|"* ]] || return 1
            awk -v old="${argument%%|*}" -v new="${argument#*|}" '
                !done && (at = index($0, old)) {
                    $0 = substr($0, 1, at - 1) new substr($0, at + length(old))
                    done = 1
                }
                { print }
                END { exit !done }' "$source" > "$target"
            ;;
        *)
            return 1
            ;;
    esac
}

# ----------------------------------------------------------------------
# One case
# ----------------------------------------------------------------------

run_case() {
    local name=$1 file=$cases/$1 dir=$work_root/$1
    local values table report drive choice ballast statuses message status problem line picture
    local -a lines
    rm -rf "$dir"
    mkdir -p "$dir/run/spec" "$dir/img"

    problem=$(unparsed_lines "$file")
    if [ -n "$problem" ]; then
        echo "FAIL datasheet/$name: ${problem%; }"
        return
    fi
    values=$(case_values "$file" values)
    table=$(case_values "$file" table)
    report=$(case_values "$file" report)
    drive=$(case_values "$file" drive)
    choice=$(case_values "$file" choice)
    ballast=$(case_values "$file" ballast)
    statuses=$(case_values "$file" status)
    message=$(case_values "$file" message)
    mapfile -t lines < <(case_values "$file" line)

    if [ -z "$statuses" ] || [ -z "$values" ]; then
        echo "FAIL datasheet/$name: the case gives no status or no values"
        return
    fi
    if [ "$statuses" = 1 ] && [ -z "$message" ]; then
        echo "FAIL datasheet/$name: a failing case needs a message"
        return
    fi

    # Run folder and pictures
    if ! edited_copy "$sample/values.csv" "$dir/run/spec/values.csv" "$values" \
        || ! edited_copy "$sample/table.md" "$dir/run/spec/table.md" "${table:-sample}" \
        || ! edited_copy "$sample/report.json" "$dir/run/report.json" "${report:-sample}" \
        || ! { mkdir -p "$dir/run/spec/tx_typeb_x2/tt" \
               && edited_copy "$sample/tx_typeb_x2.log" "$dir/run/spec/tx_typeb_x2/tt/run.log" \
                  "${drive:-missing}"; } \
        || ! edited_copy "$sample/kit_choice.rst" "$dir/kit_choice.rst" "${choice:-missing}"; then
        echo "FAIL datasheet/$name: the case's edit does not apply"
        return
    fi
    for picture in "${pictures[@]}"; do
        : > "$dir/img/$picture.png"
    done

    # The ballast report of the repository unless the case takes the sample
    case ${ballast:-repository} in
        repository) ballast=doc/ballast.rst ;;
        sample) ballast=$sample/ballast.rst ;;
        *) echo "FAIL datasheet/$name: ballast '$ballast' is neither repository nor sample"; return ;;
    esac

    # Generator
    (cd "$repo" && timeout "$timeout_seconds" "$python" -B "$generator" "$dir/run" \
        --config "$sample/config.toml" --lef lef --ballast "$ballast" \
        --pending signoff/pending --images "$dir/img" --kit-choice "$dir/kit_choice.rst" \
        --bench benches/tx_typeb.sp --commit 0000000 --out "$dir/datasheet.rst" \
        > "$dir/out" 2> "$dir/err" < /dev/null)
    status=$?
    problem=$(status_problem "$status" "$statuses" "$dir/err" generator)
    if [ -n "$problem" ]; then
        echo "FAIL datasheet/$name: $problem"
        return
    fi

    if [ "$status" -ne 0 ]; then
        if [ -e "$dir/datasheet.rst" ]; then
            echo "FAIL datasheet/$name: a failed run wrote the datasheet"
        elif ! grep -q -F -e "datasheet: ERROR" "$dir/err" \
            || ! grep -q -F -e "$message" "$dir/err"; then
            echo "FAIL datasheet/$name: error '$(head -n 1 "$dir/err")', expected '$message'"
        else
            echo "PASS datasheet/$name"
        fi
        return
    fi

    if ! head -n 1 "$dir/datasheet.rst" | grep -q -F ".. Generated by gen/datasheet.py"; then
        echo "FAIL datasheet/$name: the datasheet does not say that it is generated"
        return
    fi

    # Table rows are compared with their column padding squeezed
    tr -s ' ' < "$dir/datasheet.rst" > "$dir/squeezed.rst"
    for line in "${lines[@]}"; do
        if ! grep -q -x -F -e "$line" "$dir/squeezed.rst"; then
            echo "FAIL datasheet/$name: no line '$line' in $dir/datasheet.rst"
            return
        fi
    done

    echo "PASS datasheet/$name"
}

# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

require_python datasheet || exit 0
run_cases datasheet
