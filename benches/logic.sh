#!/usr/bin/env bash
set -euo pipefail

cd "$(dirname "$0")/.."

work="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$work"

# build and run one testbench, then print its count line
run_bench() {
    local bench="$1" figure="$2" line
    rm -f "$work/$bench.vvp" "$work/$bench.log"

    if ! iverilog -g2012 -o "$work/$bench.vvp" -s "$bench" "tests/logic/$bench.sv" rtl/cal_sar.sv; then
        echo "$bench did not build" >&2
        exit 1
    fi

    if ! vvp -n "$work/$bench.vvp" > "$work/$bench.log" 2>&1; then
        cat "$work/$bench.log" >&2
        echo "$bench did not finish" >&2
        exit 1
    fi

    grep '^FAIL ' "$work/$bench.log" >&2 || true
    line="$(grep -E "^$figure = [0-9]+\$" "$work/$bench.log" | tail -n 1 || true)"
    if [[ -z "$line" ]]; then
        echo "$bench printed no $figure line" >&2
        exit 1
    fi
    echo "$line"
}

run_bench tb_cal_sar failures
run_bench tb_reset unknown_outputs
