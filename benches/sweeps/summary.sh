#!/usr/bin/env bash
# The summary of one sweep from the rows that its runs left.
set -euo pipefail
sweep=$1
rows=build/sweeps/$sweep/rows.txt
[ -s "$rows" ] || { echo "$sweep sweep: no rows in $rows" >&2; exit 1; }
echo "# $sweep sweep on $(git rev-parse --short HEAD)$(git diff --quiet HEAD -- spice layout benches model || echo ' with changes')," \
  "ring schematic $(sha1sum spice/ring.spice | cut -c 1-10), extracted ring $(sha1sum build/extracted/ring_joined.spice | cut -c 1-10)"
echo "# a command with --schematic simulated the ring's schematic, any other the extracted ring"
case $sweep in
  tuning)
    echo "# each case is its command; the bands that reach a target do so between 0.45 and 1.25 V"
    printf '# case\tstatus\tfmin_mhz\tfmax_mhz\toverlap_pct\tdead_points\tbands_500\tbands_600\tbands_700\tbands_800\tcommand\n'
    ;;
  start)
    echo "# the model's cold start, worst of four divider phases, on the model bench's parameters at each corner"
    printf '# corner\tN\tlocked\tband\tlock_time_us\n'
    ;;
  drift)
    echo "# the band chosen in a cold start at the ramp's first temperature, held over the ramp at 1.71 V;"
    echo "# a ramp marked (1.89V) starts cold at 1.89 V, held 10 us, and its supply falls to 1.71 V over 100 us before the ramp"
    echo "# held: lock every reference cycle, vctrl at least 50 mV inside the band's tabulated span, no hold, no cal_fail"
    printf '# corner\tN\tramp_c\tband\tvctrl_low_v\tvctrl_high_v\tmargin_mv\tunlocked_cycles\tverdict\n'
    ;;
  spine)
    echo "# the array bench without mismatch on the spine as designed and on the loaded copy"
    printf '# corner\tspine\tband\tvctrl_v\tskew_ps\tsingle_skew_ps\tpower_mw\tspine\tband\tvctrl_v\tskew_ps\tsingle_skew_ps\tpower_mw\tstatus\n'
    ;;
  single)
    echo "# one ring driving the whole spine through a driver of the four coupling paths' total drive, no mismatch"
    printf '# corner\tfrequency_mhz\tband\tvctrl_v\tsingle_skew_ps\tpower_mw\tstatus\n'
    ;;
esac
[ ! -f build/sweeps/$sweep/commands.txt ] || cat build/sweeps/$sweep/commands.txt
cat "$rows"
