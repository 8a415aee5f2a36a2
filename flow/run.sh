#!/usr/bin/env bash
# The control logic through OpenROAD-flow-scripts on sky130hd, then its figures from the flow's reports.
set -euo pipefail
cd "$(dirname "$0")/.."

fail() { echo "flow failed: $*" >&2; exit 1; }
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "no OpenROAD-flow-scripts at FLOW_HOME"
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A" ] || fail "no sky130A under PDK_ROOT"

work=${FLOW_WORK:-build/flow}
cores=${FLOW_CORES:-2}
mkdir -p "$work"
work=$(cd "$work" && pwd)

# FLOW
# Every run starts empty, so no result of an earlier RTL or SDC is reused.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
orfs() {
  make -C "$FLOW_HOME" --no-print-directory \
    DESIGN_CONFIG="$PWD/flow/config.mk" PROJECT_HOME="$PWD" WORK_HOME="$work" NUM_CORES="$cores" "$@"
}
orfs > "$work/flow.log" 2>&1 || { tail -n 20 "$work/flow.log" >&2; fail "the flow stopped, see $work/flow.log"; }

# DRC
# The platform's KLayout deck on the final GDS.
orfs drc > "$work/drc.log" 2>&1 || { tail -n 20 "$work/drc.log" >&2; fail "the DRC stopped, see $work/drc.log"; }

# FIGURES
bash flow/figures.sh "$work"
