* LOOP CORE
.subckt pll_core ref fb icp0 icp1 icp2 icp3 icp4 icp5 hold preset_high preset_low vctrl up dn reference_delayed feedback_delayed nbias_ring vdd_loop vdd_bias vss
* The PFD, pump and filter have one supply pin and the bias and preset another.
xbias nbias_ring nbias_pump nbias_preset vpreset_ref preset_high preset_low vdd_bias vss bias
xpreset vpreset_ref vpreset nbias_preset vdd_bias vss pump_buffer
xpfd ref fb up upb dn dnb vdd_loop vss pfd
xpump up upb dn dnb icp0 icp1 icp2 icp3 icp4 icp5 hold vctrl vbuf nbias_pump vdd_loop vss charge_pump
xbuffer vctrl vbuf nbias_pump vdd_loop vss pump_buffer
xfilter vctrl hold vpreset vdd_loop vss loop_filter

* LOCK DETECTOR DELAYS
* The logic samples up a delay after the reference edge and dn a delay after the fb edge.
xreference_delay ref reference_delayed vdd_loop vss lock_delay
xfeedback_delay fb feedback_delayed vdd_loop vss lock_delay

* estimated wire loads
cref ref vss 5f
cfb fb vss 8f
cup up vss 4f
cupb upb vss 4f
cdn dn vss 4f
cdnb dnb vss 4f
cvbuf vbuf vss 6f
cvpreset vpreset vss 10f
cvctrl vctrl vss 20f
cpreset_high preset_high vss 10f
cpreset_low preset_low vss 10f
creference_delayed reference_delayed vss 20f $ route into the control logic
cfeedback_delayed feedback_delayed vss 20f $ route into the control logic
.ends pll_core

* PLL WITH A SUPPLY PIN FOR EACH BLOCK
.subckt pll_supplies ref n0 n1 band0 band1 band2 en0 en1 en2 en3 icp0 icp1 icp2 icp3 icp4 icp5 hold preset_high preset_low tap0 tap1 tap2 tap3 fb up dn reference_delayed feedback_delayed vctrl
+ vdd_ring0 vdd_ring1 vdd_ring2 vdd_ring3 vdd_buffer vdd_divider vdd_loop vdd_bias vss
xcore ref fb icp0 icp1 icp2 icp3 icp4 icp5 hold preset_high preset_low vctrl up dn reference_delayed feedback_delayed nbias_ring vdd_loop vdd_bias vss pll_core
xarray vctrl band0 band1 band2 en0 en1 en2 en3 nbias_ring tap0 tap1 tap2 tap3 fbclk vdd_ring0 vdd_ring1 vdd_ring2 vdd_ring3 vdd_buffer vss array
xdivider fbclk n0 n1 fb vdd_divider vss divider

* estimated wire loads
cfbclk fbclk vss 10f
.ends pll_supplies

* WHOLE PLL
* Every supply pin on the one vdd
.subckt pll ref n0 n1 band0 band1 band2 en0 en1 en2 en3 icp0 icp1 icp2 icp3 icp4 icp5 hold preset_high preset_low tap0 tap1 tap2 tap3 fb up dn reference_delayed feedback_delayed vctrl vdd vss
xsupplies ref n0 n1 band0 band1 band2 en0 en1 en2 en3 icp0 icp1 icp2 icp3 icp4 icp5 hold preset_high preset_low tap0 tap1 tap2 tap3 fb up dn reference_delayed feedback_delayed vctrl
+ vdd vdd vdd vdd vdd vdd vdd vdd vss pll_supplies
.ends pll
