nepsync pump match and current

* SUPPLIES
vsupply vdd 0 {vdd}
vground vss 0 0
vhigh high 0 {vdd}

* BIAS
xbias nbias_ring nbias_pump nbias_preset vpreset_ref vss vss vdd vss bias
cnbias_ring nbias_ring vss 150f

* PUMPS
* One pump has up forced on and the other dn, each with its own buffer holding the off branch at vctrl.
xpump_up high vss vss high vss vss vss high vss high vss up_ctrl up_buf nbias_pump vdd vss charge_pump
xbuffer_up up_ctrl up_buf nbias_pump vdd vss pump_buffer
vup_ctrl up_ctrl 0 0.85
xpump_dn vss high high vss vss vss vss high vss high vss dn_ctrl dn_buf nbias_pump vdd vss charge_pump
xbuffer_dn dn_ctrl dn_buf nbias_pump vdd vss pump_buffer
vdn_ctrl dn_ctrl 0 0.85
cup_buf up_buf vss 6f
cdn_buf dn_buf vss 6f

* FILTER
xfilter test_ctrl vss test_preset vdd vss loop_filter
vtest_ctrl test_ctrl 0 dc 0.85 ac 1
vtest_preset test_preset 0 0.85

.control
set num_threads=1

* RESULTS
setplot const
let resistance = 0
let up_current = 0
let dn_current = 0
let match_pct = 0
let icp_ua = 0
let resistance_kohm = 0
let icp_r_v = 0

* FILTER RESISTANCE
* At 100 MHz C1 is a short and C2 is imaginary, so the real part of the admittance is 1/R.
ac lin 1 100meg 100meg
let resistance = 1 / real(-i(vtest_ctrl))

* MATCH OVER THE WINDOW
dc vup_ctrl 0.45 1.25 0.05
let up_current = i(vup_ctrl)
dc vdn_ctrl 0.45 1.25 0.05
let dn_current = -i(vdn_ctrl)
if length(up_current) < 17
  echo pump match: the up sweep failed
  quit 1
end
if length(dn_current) < 17
  echo pump match: the down sweep failed
  quit 1
end
let match_pct = 100 * vecmax(abs(up_current - dn_current) / ((up_current + dn_current) / 2))

* CODE 40 CURRENT AT 0.85 V
let icp = (up_current[8] + dn_current[8]) / 2
let icp_ua = 1e6 * icp
let resistance_kohm = resistance / 1000
let icp_r_v = icp * resistance

echo "match_pct = $&match_pct"
echo "icp_ua = $&icp_ua"
echo "resistance_kohm = $&resistance_kohm"
echo "icp_r_v = $&icp_r_v"
quit 0
.endc
.end
