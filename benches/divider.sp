divider and phase detector bench

* SOURCES AND LANES
.param period=2e-9

.subckt source_inverter in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn out in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends source_inverter

* One divider with its own clock chain, loaded by the detector's fb input as in the loop.
.subckt lane source n0 n1 fb vdd vss
xsource1 source clock_mid vdd vss source_inverter
xsource2 clock_mid clock vdd vss source_inverter
cclock clock vss 10f
xdivider clock n0 n1 fb vdd vss divider
cfb fb vss 8f
xload vss fb up upb dn dnb vdd vss pfd
cup up vss 10f
cupb upb vss 10f
cdn dn vss 10f
cdnb dnb vss 10f
.ends lane

vdd vdd 0 {vdd}
vss vss 0 0
vhalf half 0 {vdd/2}
vclock source 0 pulse({vdd} 0 0.3n 30p 30p {period/2-30p} {period})

* DIVIDER LANES
xlane5 source vss vss fb5 vdd vss lane
xlane6 source vdd vss fb6 vdd vss lane
xlane7 source vss vdd fb7 vdd vss lane
xlane8 source vdd vdd fb8 vdd vss lane

* Three lanes start in a state outside their count sequence, so the bench also shows the recovery.
.ic v(xlane5.xdivider.q2)={vdd} v(xlane5.xdivider.q1)={vdd} v(xlane5.xdivider.q0)={vdd}
.ic v(xlane6.xdivider.q2)={vdd} v(xlane6.xdivider.q1)={vdd} v(xlane6.xdivider.q0)=0
.ic v(xlane7.xdivider.q2)={vdd} v(xlane7.xdivider.q1)={vdd} v(xlane7.xdivider.q0)={vdd}
.ic v(xlane8.xdivider.q2)=0 v(xlane8.xdivider.q1)=0 v(xlane8.xdivider.q0)=0

* DETECTOR AT ZERO PHASE
* ref and fb come from one 100 MHz source through equal chains, so their edges coincide.
vcompare compare_source 0 pulse(0 {vdd} 1n 30p 30p 4.97n 10n)
xref1 compare_source ref_mid vdd vss source_inverter
xref2 ref_mid ref vdd vss source_inverter
xfb1 compare_source fb_mid vdd vss source_inverter
xfb2 fb_mid fb vdd vss source_inverter
cref ref vss 5f
cfb fb vss 8f
xpfd ref fb up upb dn dnb vdd vss pfd
cup up vss 10f
cupb upb vss 10f
cdn dn vss 10f
cdnb dnb vss 10f

.control
set num_threads=1
option method=trap
option klu
let errors = 0
let cases = 0

* RUN EACH CLOCK
foreach clock_period 2e-9 0.625e-9
  alterparam period=$clock_period
  reset
  let step = $clock_period/32
  let stop = 35*$clock_period
  tran $&step $&stop
  let end_time = time[length(time)-1]
  if end_time lt 0.999*stop
    echo "simulation stopped at $&end_time"
    quit 1
  end
  let h = v(half)[0]

  * count clocks between the second, third and fourth fb edges
  foreach n 5 6 7 8
    let first = -1
    let second = -1
    let third = -1
    meas tran first when v(fb$n)=$&h rise=2 > /dev/null
    meas tran second when v(fb$n)=$&h rise=3 > /dev/null
    meas tran third when v(fb$n)=$&h rise=4 > /dev/null
    let missing = (first lt 0) or (second lt 0) or (third lt 0)
    let count1 = (second - first)/$clock_period
    let count2 = (third - second)/$clock_period
    let wrong = missing or (abs(count1 - $n) gt 0.25) or (abs(count2 - $n) gt 0.25)
    echo "N $n at period $clock_period counts $&count1 $&count2 missing $&missing"
    let errors = errors + wrong
    let cases = cases + 1
  end
end

* DETECTOR FIGURES
* These come from the last run, whose short time step suits the 200 ps pulses.
let ref_rise = -1
let fb_rise = -1
let up_rise = -1
let up_fall = -1
let dn_rise = -1
let dn_fall = -1
let upb_fall = -1
let upb_rise = -1
let dnb_fall = -1
let dnb_rise = -1
meas tran ref_rise when v(ref)=$&h rise=1 td=10.5n > /dev/null
meas tran fb_rise when v(fb)=$&h rise=1 td=10.5n > /dev/null
meas tran up_rise when v(up)=$&h rise=1 td=10.5n > /dev/null
meas tran up_fall when v(up)=$&h fall=1 td=10.5n > /dev/null
meas tran dn_rise when v(dn)=$&h rise=1 td=10.5n > /dev/null
meas tran dn_fall when v(dn)=$&h fall=1 td=10.5n > /dev/null
meas tran upb_fall when v(upb)=$&h fall=1 td=10.5n > /dev/null
meas tran upb_rise when v(upb)=$&h rise=1 td=10.5n > /dev/null
meas tran dnb_fall when v(dnb)=$&h fall=1 td=10.5n > /dev/null
meas tran dnb_rise when v(dnb)=$&h rise=1 td=10.5n > /dev/null
let found = (ref_rise gt 0) and (fb_rise gt 0) and (up_rise gt 0) and (up_fall gt up_rise) and (dn_rise gt 0) and (dn_fall gt dn_rise)
let found = found and (upb_fall gt 0) and (upb_rise gt upb_fall) and (dnb_fall gt 0) and (dnb_rise gt dnb_fall)
if found eq 0
  echo "detector edges missing"
  quit 1
end

* report the longer of the two pulses
let up_width = up_fall - up_rise
let dn_width = dn_fall - dn_rise
let reset_ps = 1e12*((up_width + dn_width)/2 + abs(up_width - dn_width)/2)
let skew_ps = 1e12*abs((up_rise - ref_rise) - (dn_rise - fb_rise))
let rise_offset = abs(upb_fall - up_rise)
let fall_offset = abs(upb_rise - up_fall)
let crossing_up = (rise_offset + fall_offset)/2 + abs(rise_offset - fall_offset)/2
let rise_offset = abs(dnb_fall - dn_rise)
let fall_offset = abs(dnb_rise - dn_fall)
let crossing_dn = (rise_offset + fall_offset)/2 + abs(rise_offset - fall_offset)/2
let crossing_ps = 1e12*((crossing_up + crossing_dn)/2 + abs(crossing_up - crossing_dn)/2)

print errors
print cases
print reset_ps
print skew_ps
print crossing_ps
.endc
.end
