#!/usr/bin/env bash
# Tap skew from a file of tap waveforms, with its figures under a prefix.
set -euo pipefail
file=$SIGNOFF_DIR/$1
prefix=${2:-}
level=$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print v / 2 }')
build/measure/nepmeasure skew "$file" --signals tap0,tap1,tap2,tap3 --level "$level" --cycles 20 | sed "s/^/$prefix/"
