ring tuning over eight bands and the control window

* RING AND ITS LOADS
.include $ROOT/benches/ring_fixture.spice

.save v(tap) v(vdd)
.option method=trap klu

.control
set num_threads=1
echo "# band vctrl_v frequency_mhz" > tuning.txt
set failures = 0

* SUPPLY VALUE
op
let level = v(vdd)
let middle = level/2
set supply = "$&level"
set threshold = "$&middle"
setplot const
let window = 0
let rises = 0
let frequency = 0
let first = -1
let last = -1

* BAND AND CONTROL SWEEP
* Each point starts from the operating point with the ring disabled. The
* ring settles within 15 ns of the enable edge (band 0 at 0.45 V was 0.05%
* off at 13 ns), so the frequency is taken over up to eight tap cycles
* after 20 ns, with 50 steps a guessed period. Linear interpolation between
* steps moves a tap edge by up to 30 ps in the slow bands, so the window
* holds many cycles. The first point of a band guesses its period, which a
* cold ring may exceed by half, and each later point, faster, takes the
* one before.
foreach bit2 0 1
  foreach bit1 0 1
    foreach bit0 0 1
      let code = 4*$bit2 + 2*$bit1 + $bit0
      set band = "$&code"
      alter vband0 dc = $bit0*$supply
      alter vband1 dc = $bit1*$supply
      alter vband2 dc = $bit2*$supply
      let period_guess = 1.2e-9 + 0.33e-9*code
      let step_value = period_guess/50
      set step = "$&step_value"
      let window = 9*period_guess
      foreach control 0.45 0.65 0.85 1.05 1.25
        alter vctrl dc = $control
        let stop_value = 20e-9 + window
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
              let window = 9.2*(last - first)/(rises - 1)
            end
          end
        end
        if frequency = 0
          let count = $failures + 1
          set failures = "$&count"
        end
        echo "$band $control $&frequency" >> tuning.txt
        destroy
      end
    end
  end
end

if $failures > 0
  echo "ring did not oscillate at $failures points"
  quit 1
end
quit 0
.endc

.end
