#!/usr/bin/env bash
# The summary of one sweep from the rows that its runs left.
set -euo pipefail
sweep=$1
rows=build/sweeps/$sweep/rows.txt
[ -s "$rows" ] || { echo "$sweep sweep: no rows in $rows" >&2; exit 1; }
echo "# $sweep sweep on $(git rev-parse --short HEAD)$(git diff --quiet HEAD -- spice layout benches model || echo ' with changes'), ring $(sha1sum build/extracted/ring_joined.spice | cut -c 1-10)"
case $sweep in
  tuning)
    echo "# each case is its command; the bands that reach a target do so between 0.45 and 1.25 V"
    printf '# case\tstatus\tfmin_mhz\tfmax_mhz\toverlap_pct\tdead_points\tbands_500\tbands_600\tbands_700\tbands_800\tcommand\n'
    ;;
esac
cat "$rows"
