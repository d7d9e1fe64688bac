#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run_logic.sh    logic bench and reset test under Icarus
# ------------------------------------------------------------------------------
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
work="${SIGNOFF_DIR:-$root/build/logic}"
mkdir -p "$work"

rtl="$root/rtl/trim_search.sv"

# A failed check is a figure for signoff to judge, so only a bench that
# does not build, run or print its figure exits non-zero.
run() {
    local name=$1 tb=$2 figure=$3 line
    if ! iverilog -g2012 -Wall -I "$root/tb" -o "$work/$name.vvp" "$root/$tb" "$rtl" \
            > "$work/$name.build.log" 2>&1; then
        cat "$work/$name.build.log" >&2
        echo "run_logic: $tb does not build" >&2
        exit 1
    fi
    if ! vvp -n "$work/$name.vvp" > "$work/$name.log" 2>&1; then
        tail -20 "$work/$name.log" >&2
        echo "run_logic: $tb did not run" >&2
        exit 1
    fi
    line=$(grep -E "^$figure = [0-9]+\$" "$work/$name.log" | tail -1 || true)
    if [ -z "$line" ]; then
        tail -20 "$work/$name.log" >&2
        echo "run_logic: $tb printed no $figure" >&2
        exit 1
    fi
    grep -E '^FAIL' "$work/$name.log" | head -20 >&2 || true
    echo "$line"
}

run bench tb/trim_search_tb.sv failures
run reset tb/trim_reset_tb.sv  reset_unknown_bits
