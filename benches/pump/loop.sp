* LOCK POINT AND PUMP CODE
.param lock_voltage = @VLOCK@ lock_gain = @GAIN@ icp = @ICP@

* SUPPLIES
.csparam lock_supply = {vdd}
vsupply vdd 0 {vdd}
vground vss 0 0
vload vload 0 {vdd}

.subckt bench_inverter in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bench_inverter

* REFERENCE
* Its first edge is placed on a feedback edge once that is known.
vref_source ref_source 0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)
rref ref_source ref_in 200
xref1 ref_in ref_mid vdd vss bench_inverter
xref2 ref_mid ref vdd vss bench_inverter

* HOLD
* The loop is preset to the lock voltage and released at 60 ns.
vhold_source hold_source 0 pwl(0 {vdd} 60n {vdd} 60.1n 0)
rhold hold_source hold 1k
chold hold vss 10f

* PRESET REFERENCE
* The lock voltage through a high source impedance like the bias divider's.
vlock_source lock_source 0 {lock_voltage}
rlock lock_source vpreset_ref 100k

* PUMP CODE
vicp0 icp0 0 {vdd * (icp - 2 * floor(icp / 2))}
vicp1 icp1 0 {vdd * (floor(icp / 2) - 2 * floor(icp / 4))}
vicp2 icp2 0 {vdd * (floor(icp / 4) - 2 * floor(icp / 8))}
vicp3 icp3 0 {vdd * (floor(icp / 8) - 2 * floor(icp / 16))}
vicp4 icp4 0 {vdd * (floor(icp / 16) - 2 * floor(icp / 32))}
vicp5 icp5 0 {vdd * floor(icp / 32)}

* LOOP CORE
xbias nbias_ring nbias_pump nbias_preset bias_preset vss vss vdd vss bias
xpreset vpreset_ref vpreset nbias_preset vdd vss pump_buffer
xpfd ref fb up upb dn dnb vdd vss pfd
xpump up upb dn dnb icp0 icp1 icp2 icp3 icp4 icp5 hold vctrl vbuf nbias_pump vdd vss charge_pump
xbuffer vctrl vbuf nbias_pump vdd vss pump_buffer
xfilter vctrl hold vpreset vdd vss loop_filter

* OSCILLATOR AND DIVIDER
* The behavioural oscillator and divider in the phase domain, driven by the
* ring's tuning line through the lock point.
bline frequency vss v = 1e-9*(800e6 + {lock_gain}*(v(vctrl) - {lock_voltage}))
xfeedback vctrl frequency fb vdd vss behavioural_feedback n=8

* ESTIMATED WIRE LOADS
cref ref vss 5f
cfb fb vss 8f
cup up vss 4f
cupb upb vss 4f
cdn dn vss 4f
cdnb dnb vss 4f
cvbuf vbuf vss 6f
cvpreset vpreset vss 10f
cvctrl vctrl vss 20f $ wire, pump to the array; the array's gates are in its stand-in
cnbias_ring nbias_ring vss 150f $ wire, bias line along the spine, with no ring on it

.save v(ref) v(fb) v(vctrl)
.option method=trap klu

.control
set num_threads=1
let half = lock_supply/2
let reference_delay = 0
let loop_end = 0

* FIRST FEEDBACK EDGE
* With hold high the pump is parked, so ref is placed on the second fb
* edge before the loop is released.
tran 17p 30n
let reference_edge = -1
let feedback_edge = -1
meas tran reference_edge when v(ref)=$&half rise=1 > /dev/null
meas tran feedback_edge when v(fb)=$&half rise=2 > /dev/null
if reference_edge < 0
  echo "pump bench: no reference edge"
  quit 1
end
if feedback_edge < 0
  echo "pump bench: no feedback edge"
  quit 1
end
let reference_delay = 2e-9 + feedback_edge - reference_edge
alter @vref_source[pulse] = [ 0 $&lock_supply $&reference_delay 50p 50p 4.95n 10n ]
destroy

* SETTLED LOOP
* Release at 60 ns kicks the phase by up to 50 ps. The fast part settles
* by 250 ns, and the tail of the filter's zero (R C1 = 360 ns) goes on
* lowering the spur by a few dB, so the ripple is read from 0.4 to 0.6 us
* and, to show the trend, from 0.2 to 0.4 us. The step
* is 17 ps: with a coarser one the pulse widths dithered from cycle to
* cycle, and 20 ps once collapsed at a reference edge.
tran 17p 0.6u 0.2u 17p
let loop_end = time[length(time) - 1]
if loop_end < 0.599e-6
  echo "pump bench: the loop run failed"
  quit 1
end
let vctrl_mean = mean(v(vctrl))
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata vctrl.txt v(vctrl)
echo "vctrl_v = $&vctrl_mean"
quit 0
.endc
