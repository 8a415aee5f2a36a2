#!/usr/bin/env bash
# The one-oscillator baseline at one corner, at 800 MHz.
set -uo pipefail
corner=$1
jobs=$2
sweeps=build/sweeps/single
mkdir -p "$sweeps"
command="signoff sim benches/sweeps/sweeps.toml single_driver --corner $corner -j $jobs ${SWEEP_OPTIONS:+$SWEEP_OPTIONS }--out $sweeps/$corner"
echo "# $command" >> "$sweeps/commands.txt"
$command > "$sweeps/$corner.log" 2>&1
status=$?
awk -v corner="$corner" -v status="$status" '$2 == "=" { value[$1] = $3 }
  END { printf "%s\t%s\t%s\t%s\t%s\t%s\texit %s\n", corner, value["frequency_mhz"], value["band"], value["vctrl_v"],
        value["single_skew_ps"], value["power_mw"], status }' \
  $(find "$sweeps/$corner" -name run.log -o -name post.log 2>/dev/null) >> "$sweeps/rows.txt"
exit 0
