* array skew at 800 MHz after the band and control search, with ring 3 detuned by a parameter and the one-ring baseline

* DETUNING
* Ring 3's free-running frequency is raised by this fraction, through a
* control offset of detune times the frequency over the gain. The array
* bench runs at 0, the detuned bench at 0.02.
.param detune = 0
.csparam array_detune = {detune}

* MISMATCH FLAG
* The baseline runs only without mismatch.
.csparam array_mismatch = {MC_MM_SWITCH}

* SUPPLIES
vdd vdd 0 {vdd}
vload vload 0 {vdd}

* BIAS
xbias nbias_ring nbias_pump nbias_preset vpreset_ref 0 0 vdd 0 bias

* CONTROLS
vctrl vctrl 0 0.85
vdetune control3 vctrl 0 $ ring 3's offset, set after the search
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
* Wired as in the array's own file, with ring 3 on its own control line.
xring0 vctrl band0 band1 band2 en0 spine0 coupled0 nbias_ring vdd 0 ring
xring1 vctrl band0 band1 band2 en1 spine1 coupled1 nbias_ring vdd 0 ring
xring2 vctrl band0 band1 band2 en2 spine2 coupled2 nbias_ring vdd 0 ring
xring3 control3 band0 band1 band2 en3 spine3 coupled3 nbias_ring vdd 0 ring
xspine spine0 spine1 spine2 spine3 middle 0 spine
xtap0 coupled0 tap0 vdd 0 tap_buffer
xtap1 coupled1 tap1 vdd 0 tap_buffer
xtap2 coupled2 tap2 vdd 0 tap_buffer
xtap3 coupled3 tap3 vdd 0 tap_buffer
xfeedback middle fbclk vdd 0 tap_buffer
ccoupled0 coupled0 0 3f $ wire, ring to tap buffer
ccoupled1 coupled1 0 3f $ wire, ring to tap buffer
ccoupled2 coupled2 0 3f $ wire, ring to tap buffer
ccoupled3 coupled3 0 3f $ wire, ring to tap buffer
cvctrl vctrl 0 60f $ wire, control line along the 3 mm spine
cnbias nbias_ring 0 60f $ wire, bias line along the 3 mm spine

* LANE LOADS
* Each tap drives one clkbuf_16 and the input capacitance of seven more,
* as in the loop bench. Eight real buffers a tap made the loads two thirds
* of the deck's devices. The clkbuf_16 has its fingers joined. The loads
* come after every other block under mismatch, so the draws of the rings,
* spine, bias and tap buffers do not change.
.include $ROOT/benches/loop/loads.spice
xload0 tap0 vload 0 joined_tap_load
xload1 tap1 vload 0 joined_tap_load
xload2 tap2 vload 0 joined_tap_load
xload3 tap3 vload 0 joined_tap_load

* FEEDBACK LOAD
* An inverter stands in for the divider's clock input.
xdivider_input fbclk 0 0 vload vload divider_input sky130_fd_sc_hd__inv_2
cfeedback fbclk 0 20f $ wire, feedback buffer to divider

.save v(tap0) v(tap1) v(tap2) v(tap3) i(vdd)
* The extracted array's operating point fails direct Newton steps. A
* disabled ring leaves the bottom plates behind its open band switches and
* the inner nodes of its gated stage 0 drivers to leakage alone, which at
* ff and -40 C fixed gmin steps never resolve and adaptive steps of a
* decade fail on some samples. The transient fallback left those nodes
* where the supply ramp had coupled them, plates up to 1.9 V, and a count
* from there ran 2 MHz fast. Adaptive steps of at most a factor of 2 find
* the point directly at every count of the array bench at tt, ss and ff,
* nominal and eight samples. A single count takes 380 to 510 iterations
* at ff and about 150 at tt and ss. At tt and ss the point agrees with the
* fixed steps' within 2 uV, but for the inner node of the stage 0 keeper,
* which the default tolerances set only to about 0.1 mV.
.option method=trap klu noopiter gminsteps=1 gminfactor=2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
setplot const
let search_target = 800
set search_node = tap0
set search_control = vctrl
let search_lock = 1
if array_detune > 0
  let search_lock = 2
end
.endc

.include $ROOT/benches/search.sp

.control
* COUPLED SKEW
* The run holds 10 cycles from rest and the window every rising edge after
* the third. Under mismatch the skew is settled from the fourth edge, and
* on the eight tt samples the worst skew moved by 0.05 ps at most against
* 20 edges of a 25-cycle run. Without detuning the search's last run, from
* rest at the lock point, goes on. With it, ring 3 gets its offset and all
* four rings start again. Results live in the const plot, which every
* analysis can see.
setplot const
let period = 1e-6/search_frequency
let skew_end = 10*period
let skew_start = skew_end - 6*period
let offset = 0
let offset_mv = 0
let skew_last = 0
let power = 0
let half = search_supply/2
setplot $search_plot
if array_detune > 0
  if search_gain < 20
    echo "array: the search gave no usable gain"
    quit 1
  end
  let offset = array_detune*search_frequency/search_gain
  alter vdetune dc = $&offset
  tran $&search_step $&skew_end
else
  stop when time > $&skew_end
  resume
  delete all
end
let skew_last = time[length(time) - 1]
if skew_last < skew_end - search_step
  echo "array: the skew run stopped early"
  quit 1
end
let tap0 = v(tap0)
let tap1 = v(tap1)
let tap2 = v(tap2)
let tap3 = v(tap3)
wrdata skew.txt tap0 tap1 tap2 tap3
let supply_current = 0
meas tran supply_current avg i(vdd) from=$&skew_start to=$&skew_end > /dev/null
if supply_current >= 0
  echo "array: no supply current"
  quit 1
end
let power = -1000*supply_current*search_supply
echo "frequency_mhz = $&search_frequency"
echo "vctrl_v = $&search_vctrl"
echo "band = $&search_band"
echo "power_mw = $&power"
if array_detune > 0
  let offset_mv = 1000*offset
  echo "detune_offset_mv = $&offset_mv"
  echo "gain_mhz_per_v = $&search_gain"
end

* ONE-RING BASELINE
* Ring 0 alone must swing the whole spine and the three idle rings. At the
* search point the far taps swing only 0.3 to 1.0 V and do not switch, so
* the baseline runs in band 7 at 0.85 V, near 260 MHz at ss, for 100 ns so
* that at least 21 cycles reach the file. At 0.45 V the second ring alone
* left tap 0 still at ss.
if array_mismatch = 0
  if array_detune = 0
    alter @vothers[pulse] = [ 0 0 0.2n 30p 30p 1 2 ]
    alter vband0 dc = $&search_supply
    alter vband1 dc = $&search_supply
    alter vband2 dc = $&search_supply
    alter vctrl dc = 0.85
    tran 55p 100n
    foreach tap 0 1 2 3
      let rises = -1
      meas tran rises when v(tap$tap)=$&half rise=21 > /dev/null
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
end
quit 0
.endc

.end
