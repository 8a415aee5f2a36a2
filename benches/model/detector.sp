* SOURCES
.subckt source_inverter in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn out in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends source_inverter

vdd vdd 0 {vdd}

* DETECTOR AT ZERO PHASE
* ref and fb come from one 100 MHz source through equal chains, as in the divider bench.
vcompare compare_source 0 pulse(0 {vdd} 1n 30p 30p 4.97n 10n)
xref1 compare_source ref_mid vdd 0 source_inverter
xref2 ref_mid ref vdd 0 source_inverter
xfb1 compare_source fb_mid vdd 0 source_inverter
xfb2 fb_mid fb vdd 0 source_inverter
cref ref 0 5f
cfb fb 0 8f
xpfd ref fb up upb dn dnb vdd 0 pfd
cup up 0 10f
cupb upb 0 10f
cdn dn 0 10f
cdnb dnb 0 10f

* DIVIDER AT N = 8 AND 800 MHz
* Its clock comes through two inverters and its output drives a detector's fb input, as in the loop.
vclock clock_source 0 pulse({vdd} 0 0.3n 30p 30p 595p 1.25n)
xclock1 clock_source clock_mid vdd 0 source_inverter
xclock2 clock_mid clock vdd 0 source_inverter
cclock clock 0 10f
xdivider clock vdd vdd divided vdd 0 divider
cdivided divided 0 8f
xload 0 divided load_up load_upb load_dn load_dnb vdd 0 pfd
cload_up load_up 0 10f
cload_upb load_upb 0 10f
cload_dn load_dn 0 10f
cload_dnb load_dnb 0 10f

.option method=trap
.control
set num_threads=1
tran 15p 23n 0 15p
let stop = 23n
let reached = time[length(time) - 1]
if reached < 0.999 * stop
  echo "detector run stopped at $&reached"
  quit 1
end
let h = v(vdd)[0] / 2

* DETECTOR
let ref_rise = -1
let fb_rise = -1
let up_rise = -1
let up_fall = -1
let dn_rise = -1
let dn_fall = -1
meas tran ref_rise when v(ref)=$&h rise=1 td=10.5n
meas tran fb_rise when v(fb)=$&h rise=1 td=10.5n
meas tran up_rise when v(up)=$&h rise=1 td=10.5n
meas tran up_fall when v(up)=$&h fall=1 td=10.5n
meas tran dn_rise when v(dn)=$&h rise=1 td=10.5n
meas tran dn_fall when v(dn)=$&h fall=1 td=10.5n
let found = (ref_rise gt 0) and (fb_rise gt 0) and (up_rise gt 0) and (up_fall gt up_rise)
let found = found and (dn_rise gt 0) and (dn_fall gt dn_rise)
if found = 0
  echo "detector edges missing"
  quit 1
end
* the longer of the two pulses, as the divider bench reports it
let up_width = up_fall - up_rise
let dn_width = dn_fall - dn_rise
let reset_ps = 1e12 * ((up_width + dn_width) / 2 + abs(up_width - dn_width) / 2)
let delay_ps = 1e12 * ((up_rise - ref_rise) - (dn_rise - fb_rise))
echo "pfd_reset_ps = $&reset_ps"
echo "pfd_delay_ps = $&delay_ps"

* DIVIDER
* The fb edge after 12 ns and the last clock edge before it.
let divided_rise = -1
let clock_rise = -1
meas tran divided_rise when v(divided)=$&h rise=1 td=12n
if divided_rise <= 0
  echo "divider edge missing"
  quit 1
end
let window_start = divided_rise - 1.25n
meas tran clock_rise when v(clock)=$&h rise=1 td=$&window_start
if clock_rise <= 0
  echo "divider clock edge missing"
  quit 1
end
if clock_rise >= divided_rise
  echo "divider clock edge missing"
  quit 1
end
let divider_ps = 1e12 * (divided_rise - clock_rise)
echo "divider_delay_ps = $&divider_ps"
quit 0
.endc
.end
