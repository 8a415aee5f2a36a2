array skew at 800 MHz with ring 3 detuned by 2 percent

* SUPPLIES
vdd vdd 0 {vdd}
vload vload 0 {vdd}

* BIAS
xbias nbias_ring nbias_pump vpreset_ref vdd 0 bias

* CONTROLS
vctrl vctrl 0 0.85
vdetuned vctrl_detuned 0 0.85
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0

* ENABLE
venable enable_source 0 pulse(0 {vdd} 0.2n 30p 30p 1 2)
xenable_a enable_source 0 0 vload vload enable_middle sky130_fd_sc_hd__inv_2
xenable_b enable_middle 0 0 vload vload en sky130_fd_sc_hd__inv_4

* RINGS
* The array is wired here so that ring 3 can have its own control voltage.
* A step of 2 percent of the frequency over the gain raises its free-running
* frequency by 2 percent.
xring0 vctrl band0 band1 band2 en spine0 coupled0 nbias_ring vdd 0 ring
xring1 vctrl band0 band1 band2 en spine1 coupled1 nbias_ring vdd 0 ring
xring2 vctrl band0 band1 band2 en spine2 coupled2 nbias_ring vdd 0 ring
xring3 vctrl_detuned band0 band1 band2 en spine3 coupled3 nbias_ring vdd 0 ring

* SPINE
xspine spine0 spine1 spine2 spine3 middle 0 spine

* BUFFERS
xtap0 coupled0 tap0 vdd 0 tap_buffer
xtap1 coupled1 tap1 vdd 0 tap_buffer
xtap2 coupled2 tap2 vdd 0 tap_buffer
xtap3 coupled3 tap3 vdd 0 tap_buffer
xfeedback middle fbclk vdd 0 tap_buffer

* WIRES
ccoupled0 coupled0 0 3f $ wire, ring to tap buffer
ccoupled1 coupled1 0 3f $ wire, ring to tap buffer
ccoupled2 coupled2 0 3f $ wire, ring to tap buffer
ccoupled3 coupled3 0 3f $ wire, ring to tap buffer
cvctrl vctrl 0 60f $ wire, control line along the spine
cnbias nbias_ring 0 60f $ wire, bias line along the spine

* LANE LOADS
.subckt lane_load tap vload vss
clane tap vss 80f $ lane wire
xlane0 tap vss vss vload vload lane0 sky130_fd_sc_hd__clkbuf_16
xlane1 tap vss vss vload vload lane1 sky130_fd_sc_hd__clkbuf_16
xlane2 tap vss vss vload vload lane2 sky130_fd_sc_hd__clkbuf_16
xlane3 tap vss vss vload vload lane3 sky130_fd_sc_hd__clkbuf_16
xlane4 tap vss vss vload vload lane4 sky130_fd_sc_hd__clkbuf_16
xlane5 tap vss vss vload vload lane5 sky130_fd_sc_hd__clkbuf_16
xlane6 tap vss vss vload vload lane6 sky130_fd_sc_hd__clkbuf_16
xlane7 tap vss vss vload vload lane7 sky130_fd_sc_hd__clkbuf_16
.ends lane_load
xload0 tap0 vload 0 lane_load
xload1 tap1 vload 0 lane_load
xload2 tap2 vload 0 lane_load
xload3 tap3 vload 0 lane_load

* FEEDBACK LOAD
* An inverter stands in for the divider's clock input.
xdivider_input fbclk 0 0 vload vload divider_input sky130_fd_sc_hd__inv_2
cfeedback fbclk 0 20f $ wire, feedback buffer to divider

.save v(tap0) v(tap1) v(tap2) v(tap3) v(vdd)
.option method=trap klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set target = 800

* OPERATING POINT
op
let level = v(vdd)
let middle = level/2
set supply = "$&level"
set threshold = "$&middle"

* BAND SEARCH AT 0.85 V
* As the sequencer does, bits are kept from the top while the tap still
* reaches the target, and the next slower band is then tried as well. The
* band whose frequency is nearer the target is kept. Search periods are
* taken over one cycle, since the slow bands must fit in 10 ns.
set code = 0
set best_band = -1
set best_frequency = 0
set best_error = 1e9
alter vctrl dc = 0.85
alter vdetuned dc = 0.85
foreach bit 4 2 1 0
  set skip = 0
  if $bit > 0
    let trial_code = $code + $bit
  else
    let trial_code = $code + 1
    if $code = 0
      let trial_code = 0
    end
    let parity = $code - 2*floor($code/2)
    if $code > 0
      if parity = 0
        set skip = 1
      end
    end
  end
  if trial_code > 7
    set skip = 1
  end
  if $skip = 1
    continue
  end
  set trial = "$&trial_code"
  let bit_value = floor(trial_code/4)
  set bit2 = "$&bit_value"
  let bit_value = floor((trial_code - 4*$bit2)/2)
  set bit1 = "$&bit_value"
  let bit_value = trial_code - 4*$bit2 - 2*$bit1
  set bit0 = "$&bit_value"
  alter vband0 dc = $bit0*$supply
  alter vband1 dc = $bit1*$supply
  alter vband2 dc = $bit2*$supply
  tran 25p 10n
  let first = -1
  let last = -1
  meas tran first when v(tap0)=$threshold rise=2 > /dev/null
  meas tran last when v(tap0)=$threshold rise=3 > /dev/null
  if first < 0
    echo "search transient at band $trial gave no frequency"
    quit 1
  end
  if last <= first
    echo "search transient at band $trial gave no frequency"
    quit 1
  end
  let frequency = 1e-6/(last - first)
  let error = abs(frequency - $target)
  if error < $best_error
    set best_error = "$&error"
    set best_band = "$trial"
    set best_frequency = "$&frequency"
  end
  if $bit > 0
    if frequency >= $target
      set code = "$trial"
    end
  end
end
if $best_band < 0
  echo "band search failed"
  quit 1
end

* CONTROL SEARCH
* Secant steps from 0.85 V in the chosen band, bounded to the window.
let bit_value = floor($best_band/4)
set bit2 = "$&bit_value"
let bit_value = floor(($best_band - 4*$bit2)/2)
set bit1 = "$&bit_value"
let bit_value = $best_band - 4*$bit2 - 2*$bit1
set bit0 = "$&bit_value"
alter vband0 dc = $bit0*$supply
alter vband1 dc = $bit1*$supply
alter vband2 dc = $bit2*$supply
set previous_control = 0.85
set previous_frequency = $best_frequency
let next_value = 0.85 + ($target - $best_frequency)/300
set control = "$&next_value"
set frequency_now = $best_frequency
foreach step 1 2 3 4 5
  let bounded = $control
  if bounded < 0.45
    let bounded = 0.45
  end
  if bounded > 1.25
    let bounded = 1.25
  end
  set control = "$&bounded"
  alter vctrl dc = $control
  alter vdetuned dc = $control
  tran 25p 8n
  let first = -1
  let last = -1
  meas tran first when v(tap0)=$threshold rise=3 > /dev/null
  meas tran last when v(tap0)=$threshold rise=5 > /dev/null
  if first < 0
    echo "control search transient gave no frequency"
    quit 1
  end
  if last <= first
    echo "control search transient gave no frequency"
    quit 1
  end
  let frequency = 2e-6/(last - first)
  set frequency_now = "$&frequency"
  let error = abs(frequency - $target)
  if error < 0.5
    break
  end
  let slope = (frequency - $previous_frequency)/($control - $previous_control)
  if slope < 20
    let slope = 20
  end
  set previous_control = $control
  set previous_frequency = $frequency_now
  let next_value = $control + ($target - frequency)/slope
  set control = "$&next_value"
end

* DETUNED SKEW
* The gain is the slope of the last secant step of the search.
let gain = ($frequency_now - $previous_frequency)/($control - $previous_control)
if gain < 20
  echo "control search gave no usable gain"
  quit 1
end
let detuned_value = $control + 0.02*$frequency_now/gain
set detuned = "$&detuned_value"
set gain_text = "$&gain"
alter vctrl dc = $control
alter vdetuned dc = $detuned
tran 20p 35n
let tap0 = v(tap0)
let tap1 = v(tap1)
let tap2 = v(tap2)
let tap3 = v(tap3)
wrdata detuned.txt tap0 tap1 tap2 tap3
let offset = 1000*($detuned - $control)
echo "detuned_offset_mv = $&offset"
echo "detuned_gain_mhz_per_v = $gain_text"
quit 0
.endc

.end
