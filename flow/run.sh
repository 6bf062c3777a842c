#!/usr/bin/env bash
# usage: flow/run.sh [FOLDER [TARGET...]], the whole flow by default
set -euo pipefail

cd "$(dirname "$0")/.."
root="$(pwd)"

work="${1:-build/flow}"
mkdir -p "$work"
work="$(cd "$work" && pwd)"

: "${FLOW_HOME:?FLOW_HOME must point to the flow folder of OpenROAD-flow-scripts}"
: "${PDK_ROOT:?PDK_ROOT must point to the kit}"

# the tools leave files in the current folder, so the flow runs inside its own
cd "$work"
orfs() {
    make --no-print-directory -f "$FLOW_HOME/Makefile" \
        FLOW_HOME="$FLOW_HOME" \
        WORK_HOME="$work/orfs" \
        DESIGN_CONFIG="$root/flow/config.mk" \
        NUM_CORES=2 \
        "$@"
}

if [[ $# -gt 1 ]]; then
    orfs "${@:2}"
    exit
fi

# make skips steps whose files look newer than the configuration, so every run starts empty
rm -rf "$work/orfs"
if ! orfs finish > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "the flow stopped, see $work/flow.log" >&2
    exit 1
fi
