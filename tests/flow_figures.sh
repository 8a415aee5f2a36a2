#!/usr/bin/env bash
# Cases of the flow bench's figures: the clean reports, and copies with a line or a report changed.
set -uo pipefail
cd "$(dirname "$0")/.."

clean=tests/cases/flow/clean
scratch=build/tests/flow
base=sky130hd/nepsync_ctrl/base
cases=0
failures=0

# CASE RUNNERS
copy() {
  rm -rf "$scratch/$1"
  mkdir -p "$scratch"
  cp -r "$clean" "$scratch/$1"
  echo "$scratch/$1"
}

expect_failure() {
  cases=$((cases + 1))
  if bash flow/figures.sh "$2" > /dev/null 2>&1; then
    echo "case $1: figures printed where they must fail"
    failures=$((failures + 1))
  fi
}

expect_figure() {
  local output found
  cases=$((cases + 1))
  output=$(bash flow/figures.sh "$2" 2> /dev/null) || { echo "case $1: figures failed"; failures=$((failures + 1)); return; }
  found=$(sed -n "s/^$3 = \(.*\)$/\1/p" <<< "$output")
  if [ "$found" != "$4" ]; then
    echo "case $1: $3 = $found, expected $4"
    failures=$((failures + 1))
  fi
}

# CLEAN REPORTS
expect_figure clean_violations "$clean" violations 0
expect_figure clean_setup "$clean" setup_slack_ns 0.0322
expect_figure clean_hold "$clean" hold_slack_ns 0.0734
expect_figure clean_cells "$clean" cells 1311

# COUNTS THAT MUST SHOW
work=$(copy router_left_three)
echo '[INFO DRT-0199]   Number of violations = 3.' >> "$work/logs/$base/5_2_route.log"
expect_figure router_left_three "$work" violations 3

work=$(copy router_report_entry)
printf 'violation type: Short\n  srcs: net1 net2\n' > "$work/reports/$base/5_route_drc.rpt"
expect_figure router_report_entry "$work" violations 1

work=$(copy antenna_left)
echo '[INFO ANT-0002] Found 2 net violations.' >> "$work/logs/$base/5_2_route.log"
expect_figure antenna_left "$work" violations 2

work=$(copy drc_errors)
echo 4 > "$work/reports/$base/6_drc_count.rpt"
expect_figure drc_errors "$work" violations 4

# LINES AND REPORTS THAT MUST FAIL
work=$(copy no_router_count)
sed -i '/DRT-0199/d' "$work/logs/$base/5_2_route.log"
expect_failure no_router_count "$work"

work=$(copy no_antenna_check)
sed -i '/ANT-0002/d' "$work/logs/$base/5_2_route.log"
expect_failure no_antenna_check "$work"

work=$(copy one_corner)
sed -i '/-corner fast/d' "$work/logs/$base/6_report.log"
expect_failure one_corner "$work"

work=$(copy no_hold)
sed -i '/finish__timing__hold__ws/d' "$work/logs/$base/6_report.json"
expect_failure no_hold "$work"

work=$(copy hold_not_finite)
sed -i 's/"finish__timing__hold__ws": [-0-9.e]*/"finish__timing__hold__ws": NaN/' "$work/logs/$base/6_report.json"
expect_failure hold_not_finite "$work"

work=$(copy setup_unconstrained)
sed -i 's/"finish__timing__setup__ws": [-0-9.e]*/"finish__timing__setup__ws": 1e+30/' "$work/logs/$base/6_report.json"
expect_failure setup_unconstrained "$work"

work=$(copy empty_drc_count)
: > "$work/reports/$base/6_drc_count.rpt"
expect_failure empty_drc_count "$work"

work=$(copy drc_of_other_cell)
sed -i 's/<top-cell>nepsync_ctrl</<top-cell>gcd</' "$work/reports/$base/6_drc.lyrdb"
expect_failure drc_of_other_cell "$work"

work=$(copy no_final_report)
rm "$work/reports/$base/6_finish.rpt"
expect_failure no_final_report "$work"

work=$(copy no_route_report)
rm "$work/reports/$base/5_route_drc.rpt"
expect_failure no_route_report "$work"

echo "flow_figure_cases = $cases"
echo "flow_figure_failures = $failures"
[ "$failures" -eq 0 ]
