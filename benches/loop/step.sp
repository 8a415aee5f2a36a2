* SUPPLIES
* The IP, the tap loads and the reference driver each have their own supply, so that the IP's power
* is read from vdd alone.
vdd vdd 0 {vdd}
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
xpll ref n0 n1 band0 band1 band2 en en en en icp0 icp1 icp2 icp3 icp4 icp5 hold 0 tap0 tap1 tap2 tap3 fb up dn vctrl vdd 0 pll
xload0 tap0 vload 0 tap_load
xload1 tap1 vload 0 tap_load
xload2 tap2 vload 0 tap_load
xload3 tap3 vload 0 tap_load

.option method=trap klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ref) v(fb) v(vctrl) v(xpll.fbclk) v(vdd) i(vdd)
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
wrdata step.dat v(ref) v(fb) v(vctrl) v(xpll.fbclk)
quit 0
.endc
