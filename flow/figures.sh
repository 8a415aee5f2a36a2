#!/usr/bin/env bash
# Figures of the flow bench from the reports of one flow run, given its work folder.
set -euo pipefail

fail() { echo "flow figures failed: $*" >&2; exit 1; }
[ $# -eq 1 ] || fail "usage: figures.sh WORK"
work=$1

# REPORTS
logs=$work/logs/sky130hd/nepsync_ctrl/base
reports=$work/reports/sky130hd/nepsync_ctrl/base
for file in "$logs/5_2_route.log" "$logs/6_report.log" "$logs/6_report.json" "$reports/5_route_drc.rpt" \
            "$reports/6_finish.rpt" "$reports/6_drc.lyrdb" "$reports/6_drc_count.rpt"; do
  [ -f "$file" ] || fail "no $file"
done

# Both corners must be in the final timing, or the slack is one corner's.
for corner in slow fast; do
  grep -q "^read_liberty -corner $corner " "$logs/6_report.log" || fail "the final report did not read the $corner corner"
done

# ROUTING VIOLATIONS
# The router's count after its last iteration, and the entries of its report, which is empty when clean.
route_count=$(sed -n 's/^\[INFO DRT-0199\] *Number of violations = \([0-9][0-9]*\)\.$/\1/p' "$logs/5_2_route.log" | tail -n 1)
[ -n "$route_count" ] || fail "no count of violations in $logs/5_2_route.log"
route_entries=$(grep -c 'violation type' "$reports/5_route_drc.rpt" || true)
antenna_count=$(sed -n 's/^\[INFO ANT-0002\] Found \([0-9][0-9]*\) net violations\.$/\1/p' "$logs/5_2_route.log" | tail -n 1)
[ -n "$antenna_count" ] || fail "no antenna check in $logs/5_2_route.log"

# DRC
grep -q '<report-database>' "$reports/6_drc.lyrdb" || fail "$reports/6_drc.lyrdb is no KLayout report"
grep -q '<top-cell>nepsync_ctrl</top-cell>' "$reports/6_drc.lyrdb" || fail "$reports/6_drc.lyrdb is not of nepsync_ctrl"
drc_count=$(sed -n '1s/^\([0-9][0-9]*\)$/\1/p' "$reports/6_drc_count.rpt")
[ -n "$drc_count" ] || fail "no count in $reports/6_drc_count.rpt"

# SLACK
# Worst over both corners, as the final report's timer gives it with both loaded.
metric() {
  python3 - "$logs/6_report.json" "$1" <<'PYTHON'
import json, math, sys
value = json.load(open(sys.argv[1])).get(sys.argv[2])
if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or abs(value) > 1e20:
    sys.exit(1)
print(f"{value:.4f}".rstrip("0").rstrip("."))
PYTHON
}
setup=$(metric finish__timing__setup__ws) || fail "no finite finish__timing__setup__ws in $logs/6_report.json"
hold=$(metric finish__timing__hold__ws) || fail "no finite finish__timing__hold__ws in $logs/6_report.json"
report_setup=$(sed -n 's/^worst slack max \([-0-9.]*\)$/\1/p' "$reports/6_finish.rpt" | tail -n 1)
[ -n "$report_setup" ] || fail "no worst slack in $reports/6_finish.rpt"

# AREA AND CELLS
# Cells count without fill and tap cells, area without fill.
die_area=$(metric finish__design__die__area) || fail "no die area in $logs/6_report.json"
cell_area=$(metric finish__design__instance__area) || fail "no cell area in $logs/6_report.json"
instances=$(metric finish__design__instance__count) || fail "no instance count in $logs/6_report.json"
taps=$(metric finish__design__instance__count__class:tap_cell) || fail "no tap count in $logs/6_report.json"
flops=$(metric finish__design__instance__count__class:sequential_cell) || fail "no flop count in $logs/6_report.json"

# FIGURES
echo "route_violations = $(( route_count > route_entries ? route_count : route_entries ))"
echo "antenna_violations = $antenna_count"
echo "drc_violations = $drc_count"
echo "violations = $(( (route_count > route_entries ? route_count : route_entries) + antenna_count + drc_count ))"
echo "setup_slack_ns = $setup"
echo "setup_slack_report_ns = $report_setup"
echo "hold_slack_ns = $hold"
echo "die_area_um2 = $die_area"
echo "cell_area_um2 = $cell_area"
echo "cells = $(( instances - taps ))"
echo "flops = $flops"
