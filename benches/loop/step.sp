* SUPPLIES
* The IP, the tap loads and the reference driver each have their own supply, so that the IP's power
* is read from vdd alone. Each supply pin of the IP draws from vdd through a 0 V source that reads
* its current and changes nothing in the circuit.
vdd vdd 0 {vdd}
vring0 vdd vdd_ring0 0
vring1 vdd vdd_ring1 0
vring2 vdd vdd_ring2 0
vring3 vdd vdd_ring3 0
vbuffer vdd vdd_buffer 0
vdivider vdd vdd_divider 0
vloop vdd vdd_loop 0
vbias vdd vdd_bias 0
vload vload 0 {vdd}
vdriver vdriver 0 {vdd}

* STATIC CODES
* N = 8, all rings on, the band from the search and the pump code of the gain calibration
vn0 n0 0 {vdd}
vn1 n1 0 {vdd}
vband0 band0 0 {vdd * (band - 2 * floor(band / 2))}
vband1 band1 0 {vdd * (floor(band / 2) - 2 * floor(band / 4))}
vband2 band2 0 {vdd * floor(band / 4)}
vicp0 icp0 0 {vdd * (icp - 2 * floor(icp / 2))}
vicp1 icp1 0 {vdd * (floor(icp / 2) - 2 * floor(icp / 4))}
vicp2 icp2 0 {vdd * (floor(icp / 4) - 2 * floor(icp / 8))}
vicp3 icp3 0 {vdd * (floor(icp / 8) - 2 * floor(icp / 16))}
vicp4 icp4 0 {vdd * (floor(icp / 16) - 2 * floor(icp / 32))}
vicp5 icp5 0 {vdd * floor(icp / 32)}
vhold hold 0 0
ven enable 0 {vdd}
renable enable en 1k
cenable en 0 10f

* REFERENCE DRIVER
* The source's edges come from the bench script. Two kit inverters give the PFD a real edge.
xdrive1 source 0 0 vdriver vdriver sourceb sky130_fd_sc_hd__inv_2
xdrive2 sourceb 0 0 vdriver vdriver ref sky130_fd_sc_hd__inv_4

* PLL WITH ITS LOADS
xpll ref n0 n1 band0 band1 band2 en en en en icp0 icp1 icp2 icp3 icp4 icp5 hold 0 0 tap0 tap1 tap2 tap3 fb up dn reference_delayed feedback_delayed vctrl
+ vdd_ring0 vdd_ring1 vdd_ring2 vdd_ring3 vdd_buffer vdd_divider vdd_loop vdd_bias 0 pll_supplies
xload0 tap0 vload 0 joined_tap_load
xload1 tap1 vload 0 joined_tap_load
xload2 tap2 vload 0 joined_tap_load
xload3 tap3 vload 0 joined_tap_load

* The bench script sets the operating point's settings on this line.
.option method=trap klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ref) v(fb) v(vctrl) v(xpll.fbclk) v(vdd) i(vdd)
save i(vring0) i(vring1) i(vring2) i(vring3) i(vbuffer) i(vdivider) i(vloop) i(vbias)
save v(xpll.xarray.spine0) v(xpll.xarray.spine1) v(xpll.xarray.spine2) v(xpll.xarray.spine3) v(xpll.xarray.middle)
tran 20p $&step_end 0 20p

* POWER IN LOCK
* Over the whole cycles before the step
let supply = v(vdd)[0]
let current = 0
meas tran current avg i(vdd) from=$&in_lock_from to=$&in_lock_to
if current >= 0
  echo "no supply current"
  quit 1
end
let power = -1000 * supply * current
echo "power_mw = $&power"

* POWER BY BLOCK
* Each supply pin's current flows from vdd into the IP, so a block with none has lost its supply.
let power_ring0 = 0
meas tran power_ring0 avg i(vring0) from=$&in_lock_from to=$&in_lock_to
let power_ring1 = 0
meas tran power_ring1 avg i(vring1) from=$&in_lock_from to=$&in_lock_to
let power_ring2 = 0
meas tran power_ring2 avg i(vring2) from=$&in_lock_from to=$&in_lock_to
let power_ring3 = 0
meas tran power_ring3 avg i(vring3) from=$&in_lock_from to=$&in_lock_to
let power_buffer = 0
meas tran power_buffer avg i(vbuffer) from=$&in_lock_from to=$&in_lock_to
let power_divider = 0
meas tran power_divider avg i(vdivider) from=$&in_lock_from to=$&in_lock_to
let power_loop = 0
meas tran power_loop avg i(vloop) from=$&in_lock_from to=$&in_lock_to
let power_bias = 0
meas tran power_bias avg i(vbias) from=$&in_lock_from to=$&in_lock_to
let power_ring0 = 1000 * supply * power_ring0
let power_ring1 = 1000 * supply * power_ring1
let power_ring2 = 1000 * supply * power_ring2
let power_ring3 = 1000 * supply * power_ring3
let power_buffer = 1000 * supply * power_buffer
let power_divider = 1000 * supply * power_divider
let power_loop = 1000 * supply * power_loop
let power_bias = 1000 * supply * power_bias
if power_ring0 <= 0 or power_ring1 <= 0 or power_ring2 <= 0 or power_ring3 <= 0 or power_buffer <= 0 or power_divider <= 0 or power_loop <= 0 or power_bias <= 0
  echo "a supply pin drew no current"
  quit 1
end
echo "power_ring0_mw = $&power_ring0"
echo "power_ring1_mw = $&power_ring1"
echo "power_ring2_mw = $&power_ring2"
echo "power_ring3_mw = $&power_ring3"
echo "power_buffer_mw = $&power_buffer"
echo "power_divider_mw = $&power_divider"
echo "power_loop_mw = $&power_loop"
echo "power_bias_mw = $&power_bias"

* SPINE SWING
* Mean of the swings at the four ring ports and the midpoint
let spine0_high = 0
let spine0_low = 0
meas tran spine0_high max v(xpll.xarray.spine0) from=$&in_lock_from to=$&in_lock_to
meas tran spine0_low min v(xpll.xarray.spine0) from=$&in_lock_from to=$&in_lock_to
let spine1_high = 0
let spine1_low = 0
meas tran spine1_high max v(xpll.xarray.spine1) from=$&in_lock_from to=$&in_lock_to
meas tran spine1_low min v(xpll.xarray.spine1) from=$&in_lock_from to=$&in_lock_to
let spine2_high = 0
let spine2_low = 0
meas tran spine2_high max v(xpll.xarray.spine2) from=$&in_lock_from to=$&in_lock_to
meas tran spine2_low min v(xpll.xarray.spine2) from=$&in_lock_from to=$&in_lock_to
let spine3_high = 0
let spine3_low = 0
meas tran spine3_high max v(xpll.xarray.spine3) from=$&in_lock_from to=$&in_lock_to
meas tran spine3_low min v(xpll.xarray.spine3) from=$&in_lock_from to=$&in_lock_to
let middle_high = 0
let middle_low = 0
meas tran middle_high max v(xpll.xarray.middle) from=$&in_lock_from to=$&in_lock_to
meas tran middle_low min v(xpll.xarray.middle) from=$&in_lock_from to=$&in_lock_to
let swing = (spine0_high - spine0_low + spine1_high - spine1_low + spine2_high - spine2_low + spine3_high - spine3_low + middle_high - middle_low) / 5
if swing <= 0
  echo "no swing on the spine"
  quit 1
end
echo "spine_swing_v = $&swing"
wrdata step.dat v(ref) v(fb) v(vctrl) v(xpll.fbclk)
quit 0
.endc
