ring range, fastest band at the top and slowest band at the bottom of the control window

* SUPPLIES
vdd vdd 0 {vdd}
vload vload 0 {vdd}

* BIAS
xbias nbias_ring nbias_pump vpreset_ref 0 vdd 0 bias

* CONTROLS
vctrl vctrl 0 1.25
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0

* ENABLE
* A real edge at 0.2 ns, as in the ring bench.
venable enable_source 0 pulse(0 {vdd} 0.2n 30p 30p 1 2)
xenable_first enable_source 0 0 vload vload enable_middle sky130_fd_sc_hd__inv_2
xenable_second enable_middle 0 0 vload vload en sky130_fd_sc_hd__inv_2

* RING
xring vctrl band0 band1 band2 en spine out nbias_ring vdd 0 ring

* SPINE SHARE
* A quarter of the 3 mm spine, 375 um either side of the tap.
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

* TAP, LANE AND FEEDBACK LOADS
.include $ROOT/spice/tap_buffer.spice
.include $ROOT/spice/bias.spice
.include $ROOT/benches/loop/loads.spice
xtap out tap vdd 0 tap_buffer
xload tap vload 0 tap_load
xfeedback spine feedback vdd 0 tap_buffer
xdivider_input feedback 0 0 vload vload divider_input sky130_fd_sc_hd__inv_2
cfeedback feedback 0 20f $ wire, feedback buffer to divider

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
