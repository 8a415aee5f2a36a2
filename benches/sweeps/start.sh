#!/usr/bin/env bash
# The start sweep at one corner: the model's cold start at N = 5 to 8 on the model bench's parameters.
set -uo pipefail
corner=$1
sweeps=build/sweeps/start
params=build/sweeps/model/$corner/params.txt
mkdir -p "$sweeps"
[ -s "$params" ] || { printf '%s\tno parameters from the model bench\n' "$corner" >> "$sweeps/rows.txt"; exit 1; }

# COLD STARTS
# figures runs each N from four divider phases and gives the worst lock time, or says that one did not lock.
command="build/model/nepmodel figures $params"
$command > "$sweeps/$corner.txt" 2>&1
status=$?
for n in 5 6 7 8; do
  line=$(grep -m 1 "^# N=$n:" "$sweeps/$corner.txt")
  if [ -z "$line" ]; then
    printf '%s\t%s\tno line from the model, exit %s\n' "$corner" "$n" "$status" >> "$sweeps/rows.txt"
  elif [[ $line == *"no lock"* || $line == *"does not reach"* ]]; then
    printf '%s\t%s\tno\t%s\n' "$corner" "$n" "${line#*: }" >> "$sweeps/rows.txt"
  else
    band=$(sed -E 's/.*band ([0-9]+),.*/\1/' <<< "$line")
    lock=$(sed -E 's/.*cold start ([0-9.]+) us.*/\1/' <<< "$line")
    printf '%s\t%s\tyes\t%s\t%s\n' "$corner" "$n" "$band" "$lock" >> "$sweeps/rows.txt"
  fi
done
echo "# $command" >> "$sweeps/commands.txt"
exit 0
