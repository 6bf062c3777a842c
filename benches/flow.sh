#!/usr/bin/env bash
set -euo pipefail

cd "$(dirname "$0")/.."

work="${SIGNOFF_DIR:-build/flow}"
mkdir -p "$work"
work="$(cd "$work" && pwd)"

bash flow/run.sh "$work"

# folders and Liberty as the flow's configuration names them
flow_variable() {
    local value
    value="$(bash flow/run.sh "$work" "print-$1" | sed -n "s/^$1: //p")"
    if [[ -z "$value" || "$value" == *" "* ]]; then
        echo "the flow gives no single value for $1: '$value'" >&2
        exit 1
    fi
    echo "$value"
}
results="$(flow_variable RESULTS_DIR)"
logs="$(flow_variable LOG_DIR)"
slow_lib="$(flow_variable SLOW_LIB_FILES)"
fast_lib="$(flow_variable FAST_LIB_FILES)"

# one session for each corner, with only its Liberty loaded
time_corner() {
    local corner="$1" liberty="$2"
    rm -f "$work/timing_$corner.rpt"
    if ! FLOW_RESULTS="$results" TIMING_LIBERTY="$liberty" TIMING_SDC=flow/cal_sar.sdc \
        TIMING_REPORT="$work/timing_$corner.rpt" \
        openroad -exit -no_init -threads 2 flow/timing.tcl > "$work/timing_$corner.log" 2>&1; then
        tail -n 20 "$work/timing_$corner.log" >&2
        echo "timing at the $corner corner stopped, see $work/timing_$corner.log" >&2
        exit 1
    fi
}
time_corner slow "$slow_lib"
time_corner fast "$fast_lib"

python3 flow/reports.py \
    --slow "$work/timing_slow.rpt" --slow-library "$(basename "$slow_lib" .lib)" \
    --fast "$work/timing_fast.rpt" --fast-library "$(basename "$fast_lib" .lib)" \
    --route "$logs/5_2_route.json"
