#!/usr/bin/env bash
# Figures of the behavioural loops from the edges that the deck wrote.
set -euo pipefail
measure=build/measure/nepmeasure
level=$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print v / 2 }')
"$measure" phase "$SIGNOFF_DIR/behavioural_a.dat" --ref 'v(refa)' --fb 'v(fba)' --level "$level" --last 10 | sed 's/^/both_/'
"$measure" phase "$SIGNOFF_DIR/behavioural_b.dat" --ref 'v(refb)' --fb 'v(fbb)' --level "$level" --last 10 | sed 's/^/oscillator_/'
