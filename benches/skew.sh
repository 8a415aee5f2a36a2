#!/usr/bin/env bash
# Tap skew from a file of tap waveforms, with its figures under a prefix.
set -euo pipefail
file=$SIGNOFF_DIR/$1
prefix=${2:-}
level=$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print v / 2 }')

# WINDOW
# Every rising edge of tap0 after the third, at most the last 20.
rises=$(awk -v level="$level" 'NR > 2 && previous < level && $2 >= level { count++ } NR > 1 { previous = $2 } END { print count + 0 }' "$file")
cycles=$(( rises - 3 ))
if (( cycles > 20 )); then
  cycles=20
fi
if (( cycles < 5 )); then
  echo "skew: $1 holds $rises rising edges of tap0" >&2
  exit 1
fi
build/measure/nepmeasure skew "$file" --signals tap0,tap1,tap2,tap3 --level "$level" --cycles "$cycles" | sed "s/^/$prefix/"
