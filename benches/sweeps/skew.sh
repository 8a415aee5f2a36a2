#!/usr/bin/env bash
# The skew sweep at one corner: the array bench over fresh mismatch samples, their skew in
# percentiles and a histogram.
set -uo pipefail
corner=$1
samples=$2
seed=$3
jobs=$4
sweeps=build/sweeps/skew
run=$sweeps/$corner
mkdir -p "$sweeps"

# ARRAY BENCH
# A sample whose run fails, say with no band at 800 MHz, stays in the count as a miss.
command="signoff sim signoff/nepsync.toml array --corner $corner --samples $samples --seed $seed -j $jobs ${SWEEP_OPTIONS:+$SWEEP_OPTIONS }--out $run"
# A fifth argument "collect" reads the runs already made.
status="read again"
if [ "${5:-}" != collect ]; then
  $command > "$sweeps/$corner.log" 2>&1
  status="exit $?"
fi

# SKEW OF EACH SAMPLE
# signoff names each sample's folder by its seed.
: > "$sweeps/${corner}_samples.txt"
folders=$(find "$run" -type d -name "${corner}_sample_*" 2>/dev/null | sort -V)
for folder in $folders; do
  sample=${folder##*_sample_}
  skew=$(awk '$1 == "skew_ps" { print $3 }' "$folder/post.log" 2>/dev/null)
  if [ -n "$skew" ]; then
    echo "$sample $skew" >> "$sweeps/${corner}_samples.txt"
  else
    reason=$(grep -h -m 1 -E '^(array|search|tap)' "$folder/run.log" 2>/dev/null || true)
    echo "$sample miss ${reason:-no skew figure, see $folder/run.log}" >> "$sweeps/${corner}_samples.txt"
  fi
done
for missing in $(seq $(( $(echo "$folders" | grep -c .) + 1 )) "$samples"); do
  echo "absent miss no run folder" >> "$sweeps/${corner}_samples.txt"
done
nominal=$(awk '$1 == "skew_ps" { print $3 }' "$run/spec/array/$corner/post.log" 2>/dev/null)

# DISTRIBUTION
{
  echo "# skew at $corner over $samples mismatch samples from seed $seed, $status"
  echo "# $command"
  echo "# without mismatch ${nominal:-no figure} ps"
  sort -k 2 -g "$sweeps/${corner}_samples.txt" | awk -v samples="$samples" '
    $2 == "miss" { misses = misses "#   seed " $1 ", " substr($0, index($0, $3)) "\n"; next }
    { value[++count] = $2; total += $2 }
    function rank(share) { return value[int(share * count + 0.999999) > 0 ? int(share * count + 0.999999) : 1] }
    END {
      printf "samples = %d\nskews = %d\nmisses = %d\n", samples, count, samples - count
      if (count > 0) {
        printf "mean_ps = %.2f\nmin_ps = %.2f\np10_ps = %.2f\np50_ps = %.2f\np90_ps = %.2f\nmax_ps = %.2f\n",
          total / count, value[1], rank(0.1), rank(0.5), rank(0.9), value[count]
        print "# histogram, 1 ps bins, one mark a sample"
        for (i = 1; i <= count; i++) bins[int(value[i])]++
        for (bin = int(value[1]); bin <= int(value[count]); bin++) {
          line = sprintf("#   %2d to %2d ps  %3d  ", bin, bin + 1, bins[bin])
          for (k = 0; k < bins[bin]; k++) line = line "*"
          print line
        }
      }
      if (misses != "") printf "# misses\n%s", misses
    }'
} > "$sweeps/$corner.txt"
cat "$sweeps/$corner.txt"
exit 0
