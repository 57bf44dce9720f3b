#!/usr/bin/env bash
# Run OpenROAD-flow-scripts on one block configuration
# usage: block/flow.sh CONFIG WORK
set -euo pipefail

config=$(realpath "$1")
work=$(realpath -m "$2")
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "flow: FLOW_HOME holds no OpenROAD-flow-scripts" >&2; exit 1; }
cores=$(nproc)

# Start from an empty work folder, so that every stage runs on the views as now built
rm -rf "$work"
mkdir -p "$work"
log=$work/flow.log
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" WORK_HOME="$work" NUM_CORES="$cores")

# Run the flow; set TMPDIR short, since Yosys's abc can hang on a long one
echo "flow: $(basename "$config") on $cores cores into $work (log $log)"
started=$SECONDS
if ! TMPDIR=/tmp "${orfs[@]}" >"$log" 2>&1; then
    tail -n 30 "$log" >&2
    echo "flow: $(basename "$config") failed after $((SECONDS - started)) s (log $log)" >&2
    exit 1
fi

# Print each stage's time
"${orfs[@]}" --no-print-directory elapsed
echo "flow: $(basename "$config") took $((SECONDS - started)) s"
