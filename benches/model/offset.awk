# Offset of tap 3 against the mean of taps 0 to 2 over the last cycles of a run, in ps.
# Input: time tap0 tap1 tap2 tap3. Variables: level, from (seconds), cycles.
{
  t = $1
  if (NR > 1) {
    for (k = 0; k < 4; k++) {
      v = $(k + 2)
      if (previous_value[k] < level && v >= level && t >= from) {
        edges[k]++
        edge[k, edges[k]] = previous_time + (level - previous_value[k]) / (v - previous_value[k]) \
          * (t - previous_time)
      }
    }
  }
  previous_time = t
  for (k = 0; k < 4; k++) previous_value[k] = $(k + 2)
}
END {
  n = edges[3]
  if (n < cycles + 1) { print "too few edges on tap 3" > "/dev/stderr"; exit 1 }
  for (k = 0; k < 3; k++)
    if (edges[k] != n) {
      print "tap " k " has " edges[k] " edges against " n " on tap 3, so the array is not locked" > "/dev/stderr"
      exit 1
    }
  period = (edge[3, n] - edge[3, n - cycles]) / cycles
  sum = 0
  for (i = n - cycles + 1; i <= n; i++) {
    others = (edge[0, i] + edge[1, i] + edge[2, i]) / 3
    difference = edge[3, i] - others
    if (difference > period / 2 || difference < -period / 2) {
      print "tap 3 is more than half a cycle off" > "/dev/stderr"
      exit 1
    }
    sum += difference
  }
  printf "%.4f %.4f\n", 1e12 * sum / cycles, 1e-6 / period
}
