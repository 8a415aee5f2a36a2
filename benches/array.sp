array skew at 800 MHz after a control search, with the one-ring baseline

.include $ROOT/spice/array.spice

* SUPPLIES
vdd vdd 0 {vdd}
vload vload 0 {vdd}

* MISMATCH FLAG
* Read in the control section, so the baseline runs only without mismatch.
vmismatch mismatch_flag 0 {MC_MM_SWITCH}
rmismatch mismatch_flag 0 1meg

* BIAS
xbias nbias_ring nbias_pump vpreset_ref vdd 0 bias

* CONTROLS
vctrl vctrl 0 0.85
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0

* ENABLES
* Ring 0 and rings 1 to 3 have their own sources so the baseline can keep
* rings 1 to 3 disabled. Every ring starts from its disabled operating point.
vfirst first_source 0 pulse(0 {vdd} 0.2n 30p 30p 1 2)
vothers others_source 0 pulse(0 {vdd} 0.2n 30p 30p 1 2)
xfirst_a first_source 0 0 vload vload first_middle sky130_fd_sc_hd__inv_2
xfirst_b first_middle 0 0 vload vload en0 sky130_fd_sc_hd__inv_2
xothers_a others_source 0 0 vload vload others_middle sky130_fd_sc_hd__inv_2
xothers_b others_middle 0 0 vload vload others sky130_fd_sc_hd__inv_4
ren1 others en1 sky130_fd_pr__res_generic_m4 w=0.3 l=20 $ short enable wires to each ring
ren2 others en2 sky130_fd_pr__res_generic_m4 w=0.3 l=20
ren3 others en3 sky130_fd_pr__res_generic_m4 w=0.3 l=20

* ARRAY
xarray vctrl band0 band1 band2 en0 en1 en2 en3 nbias_ring tap0 tap1 tap2 tap3 fbclk vdd 0 array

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

.save v(tap0) v(tap1) v(tap2) v(tap3) v(vdd) v(mismatch_flag) i(vdd)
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
let flag = v(mismatch_flag)
set mismatch = "$&flag"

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

* COUPLED SKEW
* All four rings start together from rest, and the last 20 of about 28
* cycles are measured.
alter vctrl dc = $control
tran 20p 35n
let tap0 = v(tap0)
let tap1 = v(tap1)
let tap2 = v(tap2)
let tap3 = v(tap3)
wrdata skew.txt tap0 tap1 tap2 tap3
let supply_current = 0
meas tran supply_current avg i(vdd) from=10n to=35n > /dev/null
let power = -1000*supply_current*$supply
echo "frequency_mhz = $frequency_now"
echo "vctrl_v = $control"
echo "band = $best_band"
echo "power_mw = $&power"

* ONE-RING BASELINE
* Ring 0 alone must swing the whole spine and the three idle rings. At the
* search point the far taps swing only 0.3 to 1.0 V and do not switch, so
* the baseline runs in band 7 at 0.45 V, near 310 MHz at tt and 270 MHz
* at ss, for 100 ns so that at least 21 cycles reach the file.
if $mismatch = 0
  alter @vothers[pulse] = [ 0 0 0.2n 30p 30p 1 2 ]
  alter vband0 dc = $supply
  alter vband1 dc = $supply
  alter vband2 dc = $supply
  alter vctrl dc = 0.45
  tran 55p 100n
  foreach tap 0 1 2 3
    let rises = -1
    meas tran rises when v(tap$tap)=$threshold rise=21 > /dev/null
    if rises < 0
      echo "tap $tap does not toggle with ring 0 alone"
      quit 1
    end
  end
  let tap0 = v(tap0)
  let tap1 = v(tap1)
  let tap2 = v(tap2)
  let tap3 = v(tap3)
  wrdata single.txt tap0 tap1 tap2 tap3
end
quit 0
.endc

.end
