* SUPPLIES
* The IP, the tap loads and the reference driver each have their own supply, so that the IP's power
* is read from vdd alone.
vdd vdd 0 {vdd}
vload vload 0 {vdd}
vdriver vdriver 0 {vdd}

* STATIC CODES
* N = 8, icp = 40, all rings on, band from the search
vn0 n0 0 {vdd}
vn1 n1 0 {vdd}
vband0 band0 0 {vdd * (band - 2 * floor(band / 2))}
vband1 band1 0 {vdd * (floor(band / 2) - 2 * floor(band / 4))}
vband2 band2 0 {vdd * floor(band / 4)}
vicp0 icp0 0 0
vicp1 icp1 0 0
vicp2 icp2 0 0
vicp3 icp3 0 {vdd}
vicp4 icp4 0 0
vicp5 icp5 0 {vdd}
vhold hold 0 0
ven enable 0 pwl(0 0 1n 0 1.05n {vdd})
renable enable en 1k
cenable en 0 10f

* REFERENCE
* A pulse source through two kit inverters gives the PFD a real edge. The first edge is placed by tref.
vsource source 0 pulse(0 {vdd} {tref} 40p 40p 4.96n 10n)
xdrive1 source 0 0 vdriver vdriver sourceb sky130_fd_sc_hd__inv_2
xdrive2 sourceb 0 0 vdriver vdriver ref sky130_fd_sc_hd__inv_4

* PLL WITH ITS LOADS
xpll ref n0 n1 band0 band1 band2 en en en en icp0 icp1 icp2 icp3 icp4 icp5 hold tap0 tap1 tap2 tap3 fb up dn vctrl vdd 0 pll
xload0 tap0 vload 0 tap_load
xload1 tap1 vload 0 tap_load
xload2 tap2 vload 0 tap_load
xload3 tap3 vload 0 tap_load

.ic v(vctrl)={vlock} v(xpll.xcore.xfilter.zero)={vlock}
.option method=trap
