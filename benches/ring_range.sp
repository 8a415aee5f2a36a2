ring range, fastest band at the top and slowest band at the bottom of the control window

* RING AND ITS LOADS
* signoff/ring.toml names only the ring, so the tap buffer and bias come from their files.
.include $ROOT/spice/tap_buffer.spice
.include $ROOT/spice/bias.spice
.include $ROOT/benches/ring_fixture.spice

.save v(tap) v(vdd)
.option method=trap klu

.control
set num_threads=1

* SUPPLY VALUE
op
let level = v(vdd)
let middle = level/2
set supply = "$&level"
set threshold = "$&middle"
setplot const
let frequency = 0

* TWO POINTS
* Band 0 at 1.25 V gives the top of the range, band 7 at 0.45 V its bottom.
* After 20 ns of settling the frequency is taken over up to eight tap
* cycles, with 50 steps a guessed period; a guess of 1.2 ns and of 5 ns
* covers both ends at every corner.
set failures = 0
foreach point 1 2
  if $point = 1
    alter vctrl dc = 1.25
    let period_guess = 1.2e-9
  else
    alter vband0 dc = $supply
    alter vband1 dc = $supply
    alter vband2 dc = $supply
    alter vctrl dc = 0.45
    let period_guess = 5e-9
  end
  let step_value = period_guess/50
  let stop_value = 20e-9 + 9*period_guess
  set step = "$&step_value"
  set stop = "$&stop_value"
  tran $step $stop
  let up = v(tap) gt $threshold
  let samples = length(time)
  let edges = (up[1,samples-1] - up[0,samples-2]) gt 0
  * An edge is counted only where the sample before it is past 20 ns, since
  * one that straddles 20 ns is not seen by the measure's from=20n.
  let late = time[0,samples-2] gt 20e-9
  let rises = floor(mean(edges*late)*(samples - 1) + 0.5)
  if rises > 9
    let rises = 9
  end
  let frequency = 0
  let first = -1
  let last = -1
  if rises >= 4
    set last_rise = "$&rises"
    meas tran first when v(tap)=$threshold rise=1 from=20n > /dev/null
    meas tran last when v(tap)=$threshold rise=$last_rise from=20n > /dev/null
    if first > 0
      if last > first
        let frequency = (rises - 1)/(last - first)/1e6
      end
    end
  end
  if frequency = 0
    let count = $failures + 1
    set failures = "$&count"
  end
  if $point = 1
    echo "fmax_mhz = $&frequency"
  else
    echo "fmin_mhz = $&frequency"
  end
  destroy
end

if $failures > 0
  echo "ring did not oscillate at $failures points"
  quit 1
end
quit 0
.endc

.end
