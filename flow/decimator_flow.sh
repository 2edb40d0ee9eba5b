#!/usr/bin/env bash
# Decimator through the stock flow

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
cores=${NUM_CORES:-2}

# Check the tools
if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "decimator_flow: FLOW_HOME does not hold the stock flow" >&2
    exit 1
fi
for tool in yosys openroad python3; do
    command -v "$tool" > /dev/null || { echo "decimator_flow: $tool not found" >&2; exit 1; }
done

# Start from an empty work folder
rm -rf "$work"
mkdir -p "$work"
cd "$work"

# Run the flow from the work folder, so that no file lands in FLOW_HOME
echo "decimator_flow: stock flow on $cores cores, log in build/flow/flow.log"
start=$(date +%s)
status=0
make --file="$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    RESULTS_DIR="$work/results" \
    LOG_DIR="$work/logs" \
    REPORTS_DIR="$work/reports" \
    OBJECTS_DIR="$work/objects" \
    NUM_CORES="$cores" \
    finish > "$work/flow.log" 2>&1 || status=$?
echo "decimator_flow: flow ended with status $status after $(( $(date +%s) - start )) s"
if [ "$status" -ne 0 ]; then
    tail -n 30 "$work/flow.log" >&2
    exit 1
fi

# Time both corners and take typical power from the routed layout
echo "decimator_flow: corner report"
export SUWARA_WORK=$work SUWARA_SDC=$root/flow/sinc3_decimator.sdc
openroad -no_init -exit "$root/flow/decimator_report.tcl" > "$work/logs/decimator_report.log" 2>&1 || {
    tail -n 30 "$work/logs/decimator_report.log" >&2
    exit 1
}

# Print the figures
python3 "$root/flow/flow_reports.py" "$work"
