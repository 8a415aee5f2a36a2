* LOCK DETECTOR DELAY
* The rising edge is a poly resistor into a half-size copy of the PFD's reset inverter, the same delay that sets the
* PFD's reset pulse, so the two move together over the corners and the lock detector's window keeps its width.
* Only the falling delay node passes through the resistor. The input pfet recharges that node directly, so it is back
* at the supply within a few hundred picoseconds of the falling reference edge, whatever the reference duty.
.subckt lock_delay in out vdd vss

* input inverter
xinput_p slow in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ recharges the delay node past the resistor
xinput_n slow_drive in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few kOhm, small beside the resistor

* resistor delay
xdelay slow_drive slow vss sky130_fd_pr__res_high_po w=0.35 l=100 $ about 100 kOhm, tuned for 790 ps at tt

* threshold inverter
* Its pfet has five times the nfet's width over length, as in the PFD's reset inverter, so the falling delay node
* crosses it at 1.05 to 1.1 V at every corner, and its gate is most of the capacitance behind the resistor.
xsense_p sense slow vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ half the PFD's reset pfet
xsense_n sense slow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half the PFD's reset nfet, minimum

* output buffer
xmiddle_p middle sense vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ sharpens the slow threshold edge, fan-out of four
xmiddle_n middle sense vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ its fall leads the rising output
xout_p out middle vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ a flip-flop's clock pin and 20 fF of wire in under 100 ps
xout_n out middle vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the pfet

* local wire loads
cslow_drive slow_drive vss 1f $ short wire to the resistor
cslow slow vss 1.5f $ wire from the folded resistor
csense sense vss 1f $ short local wire
cmiddle middle vss 1f $ short local wire
.ends lock_delay
