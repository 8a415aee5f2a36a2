ring tuning over eight bands and the control window

* SUPPLIES
vdd vdd 0 {vdd}
vload vload 0 {vdd}

* BIAS
xbias nbias_ring nbias_pump vpreset_ref 0 vdd 0 bias

* CONTROLS
vctrl vctrl 0 0.45
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0

* ENABLE
* The ring rests disabled in its operating point and is enabled by a real
* edge at 0.2 ns, so a ring that latches gives no frequency.
venable enable_source 0 pulse(0 {vdd} 0.2n 30p 30p 1 2)
xenable_first enable_source 0 0 vload vload enable_middle sky130_fd_sc_hd__inv_2
xenable_second enable_middle 0 0 vload vload en sky130_fd_sc_hd__inv_2

* RING
xring vctrl band0 band1 band2 en spine out nbias_ring vdd 0 ring

* SPINE SHARE
* A quarter of the 3 mm spine, 375 um either side of the tap, in the
* segments of the spine cell.
rspine0 wire0 wire1 sky130_fd_pr__res_generic_m4 w=2 l=75
rspine1 wire1 wire2 sky130_fd_pr__res_generic_m4 w=2 l=75
rspine2 wire2 wire3 sky130_fd_pr__res_generic_m4 w=2 l=75
rspine3 wire3 wire4 sky130_fd_pr__res_generic_m4 w=2 l=75
rspine4 wire4 spine sky130_fd_pr__res_generic_m4 w=2 l=75
rspine5 spine wire6 sky130_fd_pr__res_generic_m4 w=2 l=75
rspine6 wire6 wire7 sky130_fd_pr__res_generic_m4 w=2 l=75
rspine7 wire7 wire8 sky130_fd_pr__res_generic_m4 w=2 l=75
rspine8 wire8 wire9 sky130_fd_pr__res_generic_m4 w=2 l=75
rspine9 wire9 wire10 sky130_fd_pr__res_generic_m4 w=2 l=75
cspine0 wire0 0 3.405f
cspine1 wire1 0 6.81f
cspine2 wire2 0 6.81f
cspine3 wire3 0 6.81f
cspine4 wire4 0 6.81f
cspine5 spine 0 6.81f
cspine6 wire6 0 6.81f
cspine7 wire7 0 6.81f
cspine8 wire8 0 6.81f
cspine9 wire9 0 6.81f
cspine10 wire10 0 3.405f

* TAP AND LANE LOAD
* One clkbuf_16 and the input capacitance of seven more, as in the array and
* loop benches. Eight real buffers made the loads most of the deck's devices.
.include $ROOT/benches/loop/loads.spice
xtap out tap vdd 0 tap_buffer
xload tap vload 0 tap_load

* FEEDBACK LOAD
* The feedback buffer sits on the spine, and an inverter stands in for the
* divider's clock input.
xfeedback spine feedback vdd 0 tap_buffer
xdivider_input feedback 0 0 vload vload divider_input sky130_fd_sc_hd__inv_2
cfeedback feedback 0 20f $ wire, feedback buffer to divider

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
