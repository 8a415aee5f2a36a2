one oscillator driving the whole spine at 800 MHz, the baseline of the coupled array's skew

* SUPPLIES
vdd vdd 0 {vdd}
vload vload 0 {vdd}

* BIAS
xbias nbias_ring nbias_pump nbias_preset vpreset_ref 0 0 vdd 0 bias

* CONTROLS
vctrl vctrl 0 0.85
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0

* ENABLES
* Ring 0 is the oscillator. Rings 1 to 3 stay disabled on the spine, as idle rings whose coupling
* gates and holds load it.
vfirst first_source 0 pulse(0 {vdd} 0.2n 30p 30p 1 2)
xfirst_a first_source 0 0 vload vload first_middle sky130_fd_sc_hd__inv_2
xfirst_b first_middle 0 0 vload vload en0 sky130_fd_sc_hd__inv_2

* OSCILLATOR
* Ring 0's coupling gate drives only its own output wire and the buffer into the driver.
xring0 vctrl band0 band1 band2 en0 own0 oscillator nbias_ring vdd 0 ring
cown0 own0 0 3f $ wire, coupling gate to ring output
xbuffer oscillator buffered vdd 0 tap_buffer
cbuffered buffered 0 3f $ wire, buffer to driver

* SPINE DRIVER
* The same total drive as the four coupling paths, each an nfet of 8 um and a pfet of 16 um at
* 0.15 um: the last stage has their widths summed, and the stage before it a quarter of that.
xpre_p driving buffered vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fanout 4 into the last stage
xpre_n driving buffered 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlast_p spine0 driving vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ four coupling pfets
xlast_n spine0 driving 0 0 sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ four coupling nfets
cdriving driving 0 5f $ wire, driver stages

* IDLE RINGS AND SPINE
xring1 vctrl band0 band1 band2 0 spine1 coupled1 nbias_ring vdd 0 ring
xring2 vctrl band0 band1 band2 0 spine2 coupled2 nbias_ring vdd 0 ring
xring3 vctrl band0 band1 band2 0 spine3 coupled3 nbias_ring vdd 0 ring
xspine spine0 spine1 spine2 spine3 middle 0 spine
rtap0 spine0 coupled0 sky130_fd_pr__res_generic_m4 w=2 l=10 $ spine to tap buffer, as inside a ring

* TAPS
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
.include $ROOT/benches/loop/loads.spice
xload0 tap0 vload 0 tap_load
xload1 tap1 vload 0 tap_load
xload2 tap2 vload 0 tap_load
xload3 tap3 vload 0 tap_load

* FEEDBACK LOAD
xdivider_input fbclk 0 0 vload vload divider_input sky130_fd_sc_hd__inv_2
cfeedback fbclk 0 20f $ wire, feedback buffer to divider

.save v(tap0) v(tap1) v(tap2) v(tap3) i(vdd)
* As in the array bench, fixed gmin steps reach the operating point.
.option method=trap klu noopiter gminsteps=10

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
setplot const
let search_target = 800
set search_node = tap0
set search_control = vctrl
let search_lock = 1
.endc

.include $ROOT/benches/search.sp

.control
* SKEW
* As the array bench: 10 cycles from rest at the lock point, every rising edge after the third.
setplot const
let period = 1e-6/search_frequency
let skew_end = 10*period
let skew_start = skew_end - 6*period
let power = 0
setplot $search_plot
stop when time > $&skew_end
resume
let skew_last = time[length(time) - 1]
if skew_last < skew_end - search_step
  echo "single: the skew run stopped early"
  quit 1
end
let tap0 = v(tap0)
let tap1 = v(tap1)
let tap2 = v(tap2)
let tap3 = v(tap3)
wrdata single.txt tap0 tap1 tap2 tap3
let supply_current = 0
meas tran supply_current avg i(vdd) from=$&skew_start to=$&skew_end > /dev/null
if supply_current >= 0
  echo "single: no supply current"
  quit 1
end
let power = -1000*supply_current*search_supply
echo "frequency_mhz = $&search_frequency"
echo "vctrl_v = $&search_vctrl"
echo "band = $&search_band"
echo "power_mw = $&power"
quit 0
.endc

.end
