* SUPPLIES
* The IP and the drivers of the reference and hold have their own supplies.
vdd vdd 0 {vdd}
vdriver vdriver 0 {vdd}

* PUMP CODE
* N = 8, and the code of the logic's gain calibration in the chosen band, from the bench script
vicp0 icp0 0 {vdd * (icp - 2 * floor(icp / 2))}
vicp1 icp1 0 {vdd * (floor(icp / 2) - 2 * floor(icp / 4))}
vicp2 icp2 0 {vdd * (floor(icp / 4) - 2 * floor(icp / 8))}
vicp3 icp3 0 {vdd * (floor(icp / 8) - 2 * floor(icp / 16))}
vicp4 icp4 0 {vdd * (floor(icp / 16) - 2 * floor(icp / 32))}
vicp5 icp5 0 {vdd * floor(icp / 32)}

* HOLD
* hold starts high, so the operating point is the preset state: vctrl and C1 on vpreset through the
* preset switches, and the pump parked. It falls through two kit inverters, as from the logic's register,
* before the first edge of either clock reaches the PFD. The run that goes on from a handed state has
* holding at zero, so it starts released.
vrelease release 0 pwl(0 {vdd * holding} {trelease} {vdd * holding} {trelease + 50p} 0)
xhold1 release 0 0 vdriver vdriver releaseb sky130_fd_sc_hd__inv_1
xhold2 releaseb 0 0 vdriver vdriver hold sky130_fd_sc_hd__inv_2

* REFERENCE
vsource source 0 pulse(0 {vdd} {tref} 40p 40p 4.96n 10n)
xdrive1 source 0 0 vdriver vdriver sourceb sky130_fd_sc_hd__inv_2
xdrive2 sourceb 0 0 vdriver vdriver ref sky130_fd_sc_hd__inv_4

* LOOP CORE ON TRANSISTORS
xcore ref fb icp0 icp1 icp2 icp3 icp4 icp5 hold 0 0 vctrl up dn reference_delayed feedback_delayed nbias vdd vdd 0 pll_core

* BEHAVIOURAL OSCILLATOR AND DIVIDER
* The frequency node is driven by the tuning table of the chosen band, written above this deck. fb
* starts low, just past a falling edge, so its first rising edge comes within half its period.
xfeedback vctrl frequency fb vdd 0 behavioural_feedback n=8 delay={divider_delay} start=0.55
