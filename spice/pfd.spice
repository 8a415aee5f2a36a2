* ONE SIDE
* The state node is set by a rising clock while armed. Reset clears state and armed together,
* and the side is armed again only once the clock is low, so a clock still high after reset cannot set it twice.
.subckt pfd_side clock reset state vdd vss

* clock inverter
xclock_p clock_bar clock vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the 5 um set pfet, about 10 fF
xclock_n clock_bar clock vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half the pfet

* ARMED LATCH
xarmed_reset_p armed_pull reset vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ arms within a clock low time, no speed need
xarmed_clock_p armed clock armed_pull vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above
xarmed_hold_p armed armed_bar armed_pull vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds only
xarmed_reset_n armed reset vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ disarms well inside the reset pulse
xarmed_clock_n armed clock armed_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds only
xarmed_hold_n armed_stack armed_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds only
xarmed_bar_p armed_bar armed vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small feedback inverter
xarmed_bar_n armed_bar armed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small feedback inverter

* STATE GATE
xstate_reset_p state_pull reset vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ three-high set stack, wide for a fast rise
xstate_armed_p state_set armed_bar state_pull vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as above
xstate_clock_p state clock_bar state_set vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as above, switching input next to the output
xstate_hold_p state state_bar state_pull vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds only
xstate_reset_n state reset vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low threshold, clears state quickly inside the reset loop
xstate_clock_n state clock_bar state_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds only
xstate_armed_n state armed_bar state_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds only
xstate_hold_n state_stack state_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds only
xstate_bar_p state_bar state vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small feedback inverter
xstate_bar_n state_bar state vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small feedback inverter

* local wire loads
cclock_bar clock_bar vss 1.5f $ short local wire
carmed armed vss 1f $ short local wire
carmed_bar armed_bar vss 1f $ short local wire
cstate state vss 2f $ runs to the reset gate and the driver
cstate_bar state_bar vss 1f $ short local wire
.ends pfd_side

* OUTPUT DRIVER
* The true output takes two inverters and a pass gate and the complement three inverters.
* A weak cross-coupled pair between the two middle nodes makes both outputs cross together near mid-rail.
* The head inverter keeps that pair from pulling on the state node through the pass gate.
.subckt pfd_driver state out out_bar vdd vss
xhead_p head state vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ten times the aligning pair, so it always wins
xhead_n head state vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half the pfet
xearly_p early head vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ fan-out of two into the output inverter
xearly_n early head vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the pfet
xpass_n late vdd head vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pass gate matched to the early inverter
xpass_p late vss head vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as above
xalign_late_p late early vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, aligns without holding back
xalign_late_n late early vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak
xalign_early_p early late vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak
xalign_early_n early late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak
xout_p out late vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives four pump switch gates and the wire, 20 to 40 fF
xout_n out late vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half the pfet for a centred crossing
xout_bar_p out_bar early vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as the true output
xout_bar_n out_bar early vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as the true output

* local wire loads
chead head vss 1f $ short local wire
cearly early vss 1f $ short local wire
clate late vss 1f $ short local wire
.ends pfd_driver

* DETECTOR
.subckt pfd ref fb up upb dn dnb vdd vss
xref ref reset up_state vdd vss pfd_side
xfb fb reset dn_state vdd vss pfd_side

* reset gate
xboth_p1 both_bar up_state vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ recharges the delay after the pulse, no speed need
xboth_p2 both_bar dn_state vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above
xboth_n1 both_bar up_state both_stack1 vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ low threshold, two stacks in swapped order load both sides alike
xboth_n2 both_stack1 dn_state vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ together a two-high stack of 5 um, far stronger than the resistor
xboth_n3 both_bar dn_state both_stack2 vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as above
xboth_n4 both_stack2 up_state vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as above

* reset delay
* The delay is the poly resistor into the reset inverter's own gate, not a gate chain, since the resistor moves less
* over the corners than a gate does. The inverter's threshold sits near 1.1 V at every corner, so the falling
* delay node reaches it sooner at the low supply of the slow corner, which offsets some of the slow gates.
* The reset gate, the reset inverter's pfet and the state-clearing nfets use low-threshold devices, which keep
* the pulse under 250 ps at the slow process when cold.
xdelay both_bar both_delay vss sky130_fd_pr__res_high_po w=0.35 l=7.8 $ about 8.5 kOhm, tuned for a 195 ps pulse at tt
xreset_p reset both_delay vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ strong pfet for the high threshold and a fast rise into about 25 fF, minimum length of the low-threshold pfet
xreset_n reset both_delay vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ weak on purpose, only ends the pulse

* output drivers
xup_driver up_state up upb vdd vss pfd_driver
xdn_driver dn_state dn dnb vdd vss pfd_driver

* local wire loads
cboth_bar both_bar vss 1f $ short wire to the resistor
cboth_delay both_delay vss 1f $ short wire from the resistor
creset reset vss 4f $ runs to both sides
.ends pfd
