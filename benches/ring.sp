ring tuning over eight bands and the control window

* SUPPLIES
vdd vdd 0 {vdd}
vload vload 0 {vdd}

* BIAS
xbias nbias_ring nbias_pump vpreset_ref vdd 0 bias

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
xtap out tap vdd 0 tap_buffer
clane tap 0 80f
xlane0 tap 0 0 vload vload lane0 sky130_fd_sc_hd__clkbuf_16
xlane1 tap 0 0 vload vload lane1 sky130_fd_sc_hd__clkbuf_16
xlane2 tap 0 0 vload vload lane2 sky130_fd_sc_hd__clkbuf_16
xlane3 tap 0 0 vload vload lane3 sky130_fd_sc_hd__clkbuf_16
xlane4 tap 0 0 vload vload lane4 sky130_fd_sc_hd__clkbuf_16
xlane5 tap 0 0 vload vload lane5 sky130_fd_sc_hd__clkbuf_16
xlane6 tap 0 0 vload vload lane6 sky130_fd_sc_hd__clkbuf_16
xlane7 tap 0 0 vload vload lane7 sky130_fd_sc_hd__clkbuf_16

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

* BAND AND CONTROL SWEEP
* Each point starts from the operating point with the ring disabled. The
* starving lines take tens of ns to settle after enable, so the frequency
* is taken over three tap cycles after 40 ns, with 50 steps a period. The
* window allows for a period twice the guess, which a cold ring at the
* bottom of the window reaches.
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
      let stop_value = 40e-9 + 10*period_guess
      set step = "$&step_value"
      set stop = "$&stop_value"
      foreach control 0.45 0.65 0.85 1.05 1.25
        alter vctrl dc = $control
        tran $step $stop
        let first = -1
        let last = -1
        meas tran first when v(tap)=$threshold rise=1 from=40n > /dev/null
        meas tran last when v(tap)=$threshold rise=4 from=40n > /dev/null
        let frequency = 0
        if first > 0
          if last > first
            let frequency = 3e-6/(last - first)
          end
        end
        if frequency = 0
          let count = $failures + 1
          set failures = "$&count"
        end
        echo "$band $control $&frequency" >> tuning.txt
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
