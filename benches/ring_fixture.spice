* SUPPLIES
vdd vdd 0 {vdd}
vload vload 0 {vdd}

* BIAS
xbias nbias_ring nbias_pump nbias_preset vpreset_ref 0 0 vdd 0 bias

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
