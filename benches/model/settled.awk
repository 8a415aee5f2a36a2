# Settled frequency of each segment of a run, from its rising crossings of the level.
# Input: time value pairs, or time, value and current. Variables: level, segments ("start:end:label
# start:end:label ...") in seconds, skip (seconds after each segment start that are left out).
# A ring started from rest drifts by a few percent while its starving lines settle, with about 35 ns,
# so the last three equal groups of whole cycles give three frequencies, and when they approach a limit
# geometrically the limit is taken (Aitken's step).
BEGIN {
  count = split(segments, list, " ")
  for (s = 1; s <= count; s++) {
    split(list[s], part, ":")
    first[s] = part[1] + skip
    last[s] = part[2]
    label[s] = part[3]
    crossings[s] = 0
  }
  previous_time = -1
}
{
  t = $1; v = $2
  if (NF >= 3) { samples++; sample_time[samples] = t; current[samples] = $3 }
  if (previous_time >= 0 && previous_value < level && v >= level) {
    tc = previous_time + (level - previous_value) / (v - previous_value) * (t - previous_time)
    for (s = 1; s <= count; s++) {
      if (tc >= first[s] && tc <= last[s]) {
        crossings[s]++
        edge[s, crossings[s]] = tc
      }
    }
  }
  previous_time = t; previous_value = v
}
END {
  failed = 0
  for (s = 1; s <= count; s++) {
    n = crossings[s]
    group = int((n - 1) / 3)
    if (group < 1) {
      printf "no settled frequency in segment %s (%d rising edges)\n", label[s], n > "/dev/stderr"
      failed = 1
      continue
    }
    k = n - 3 * group
    f1 = group / (edge[s, k + group] - edge[s, k])
    f2 = group / (edge[s, k + 2 * group] - edge[s, k + group])
    f3 = group / (edge[s, k + 3 * group] - edge[s, k + 2 * group])
    d1 = f2 - f1; d2 = f3 - f2
    limit = f3
    # Aitken's step only where the drift is clear and shrinking
    if (d1 * d2 > 0 && (d2 < 0 ? -d2 : d2) < 0.8 * (d1 < 0 ? -d1 : d1) && (d1 < 0 ? -d1 : d1) > 2e-5 * f3)
      limit = f3 + d2 * d2 / (d1 - d2)
    # the last column is the drift over the three groups, to flag a point that has not settled
    drift = (f3 - f1) / f3
    # with a current, its mean over the last group, after the drift column
    mean = ""
    if (samples > 0) mean = sprintf(" %.6e", average(edge[s, k + 2 * group], edge[s, k + 3 * group]))
    printf "%s %.4f %.4f %.4f %.4f %.4f%s\n", label[s], limit / 1e6, f1 / 1e6, f2 / 1e6, f3 / 1e6, drift, mean
  }
  if (failed) exit 1
}
# mean of the current from a to b, trapezoidal between the samples
function average(a, b,   i, area, t0, t1, i0, i1) {
  area = 0
  for (i = 2; i <= samples; i++) {
    t0 = sample_time[i - 1]; t1 = sample_time[i]
    if (t1 <= a || t0 >= b) continue
    i0 = current[i - 1]; i1 = current[i]
    if (t0 < a) { i0 += (i1 - i0) * (a - t0) / (t1 - t0); t0 = a }
    if (t1 > b) { i1 = i0 + (i1 - i0) * (b - t0) / (t1 - t0); t1 = b }
    area += (i0 + i1) / 2 * (t1 - t0)
  }
  return area / (b - a)
}
