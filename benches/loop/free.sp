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
ven enable 0 pwl(0 {enabled} 1n {enabled} 1.05n {vdd}) $ from rest the rings start at 1 ns, a continued run keeps them on
renable enable en 1k
cenable en 0 10f

* REFERENCE DRIVER
* Idle here, and kept so that the step run has the same nodes.
vsource source 0 0
xdrive1 source 0 0 vdriver vdriver sourceb sky130_fd_sc_hd__inv_2
xdrive2 sourceb 0 0 vdriver vdriver ref sky130_fd_sc_hd__inv_4
cref ref 0 5f $ stands in for the PFD input

* PLL WITH ITS LOADS
* The PFD's reference input is tied to fb, so up and dn rise together and the pump only cancels its
* reset pulses.
xpll fb n0 n1 band0 band1 band2 en en en en icp0 icp1 icp2 icp3 icp4 icp5 hold 0 0 tap0 tap1 tap2 tap3 fb up dn reference_delayed feedback_delayed vctrl
+ vdd_ring0 vdd_ring1 vdd_ring2 vdd_ring3 vdd_buffer vdd_divider vdd_loop vdd_bias 0 pll_supplies
xload0 tap0 vload 0 joined_tap_load
xload1 tap1 vload 0 joined_tap_load
xload2 tap2 vload 0 joined_tap_load
xload3 tap3 vload 0 joined_tap_load

.ic v(vctrl)={control} v(xpll.xcore.xfilter.zero)={control}
* The bench script sets the operating point's settings on this line.
.option method=trap klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* FREE RUN
* Every node is kept over the last 16 ns, so that a state from its last fb period can start the step run.
let keep = free_time - 16e-9
tran 20p $&free_time $&keep 20p
wrdata state.dat all

* FREQUENCY
* Eight ring cycles make one fb period, which the pump's pulses repeat with. The first edge after the
* start of the window is skipped: one that came 9 ps after it was placed 13 ps early, which read the
* frequency 1.1 MHz low.
let half = v(vdd)[0] / 2
let from = keep + 0.5e-9
let first = 0
let ninth = 0
meas tran first when v(xpll.fbclk)=$&half rise=2 from=$&from
meas tran ninth when v(xpll.fbclk)=$&half rise=10 from=$&from
if ninth <= first
  echo "no ring cycles at the end of the free run"
  quit 1
end
let frequency = 8 / (ninth - first) / 1e6
echo "frequency_mhz = $&frequency"
quit 0
.endc
