# Noise of the ring's starving lines as the model's records, from the line noise run.
# Input: lines "line_noise first second frequency V/rtHz", a line alone where first equals second and
# the difference of the two lines otherwise. Variable: lines (the lines' numbers).
# The correlation of two lines follows from the densities of each and of their difference,
#   rho = (S_a + S_b - S_(a-b)) / (2 sqrt(S_a S_b)),
# and is written with each line's density for the model, which adds the lines' frequency noise with it.
$1 == "line_noise" {
  density[$2, $3, $4 + 0] = $5
  if (!(($4 + 0) in seen)) { seen[$4 + 0] = 1; frequency[++frequencies] = $4 + 0 }
}
END {
  count = split(lines, line, " ")
  if (count < 1 || frequencies < 5) { print "too few lines or frequencies in the line noise run" > "/dev/stderr"; exit 1 }
  for (i = 1; i <= count; i++)
    for (k = 1; k <= frequencies; k++) {
      f = frequency[k]
      if (!((line[i], line[i], f) in density) || !(density[line[i], line[i], f] > 0)) {
        print "no noise of line " line[i] " at " f " Hz" > "/dev/stderr"; exit 1
      }
      printf "line_noise %d %g %.6g\n", line[i], f, density[line[i], line[i], f]
    }
  for (i = 1; i < count; i++)
    for (j = i + 1; j <= count; j++)
      for (k = 1; k <= frequencies; k++) {
        f = frequency[k]
        if (!((line[i], line[j], f) in density)) { print "no noise of lines " line[i] " less " line[j] > "/dev/stderr"; exit 1 }
        a = density[line[i], line[i], f] ^ 2; b = density[line[j], line[j], f] ^ 2; d = density[line[i], line[j], f] ^ 2
        rho = (a + b - d) / (2 * sqrt(a * b))
        # the densities carry six digits, so a coefficient a little past 1 is rounding
        if (rho > 1.001 || rho < -1.001) { printf "lines %d and %d give a correlation of %g at %g Hz\n", line[i], line[j], rho, f > "/dev/stderr"; exit 1 }
        if (rho > 1) rho = 1
        if (rho < -1) rho = -1
        printf "line_correlation %d %d %g %.4f\n", line[i], line[j], f, rho
      }
}
