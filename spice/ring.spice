* STARVED DRIVER
* Unit fingers: inverter nfet 1 um and pfet 2.5 um at L = 0.15, starving nfet
* and pfet 4 um at L = 0.5. A driver has the given number of each.
.subckt ring_driver in out pstarve nstarve vdd vss fingers=3 starve_n=9 starve_p=15
xstarve_p top pstarve vdd vdd sky130_fd_pr__pfet_01v8 w={4*starve_p} l=0.5 ad={1.16*starve_p} as={1.16*starve_p} pd={2*(4*starve_p+0.29)} ps={2*(4*starve_p+0.29)}
xpull out in top vdd sky130_fd_pr__pfet_01v8 w={2.5*fingers} l=0.15 ad={0.725*fingers} as={0.725*fingers} pd={2*(2.5*fingers+0.29)} ps={2*(2.5*fingers+0.29)} $ 2.5 times the nfet for equal edges
xpush out in bottom vss sky130_fd_pr__nfet_01v8 w={fingers} l=0.15 ad={0.29*fingers} as={0.29*fingers} pd={2*(fingers+0.29)} ps={2*(fingers+0.29)}
xstarve_n bottom nstarve vss vss sky130_fd_pr__nfet_01v8 w={4*starve_n} l=0.5 ad={1.16*starve_n} as={1.16*starve_n} pd={2*(4*starve_n+0.29)} ps={2*(4*starve_n+0.29)}
.ends ring_driver

* GATED STARVED DRIVER
* The switches sit between the starving devices and the inverter, so a
* disabled driver leaves its output floating rather than pulled to a rail.
.subckt ring_gated_driver in out pstarve nstarve enable disable vdd vss fingers=10 starve_n=75 starve_p=125
xstarve_p top pstarve vdd vdd sky130_fd_pr__pfet_01v8 w={4*starve_p} l=0.5 ad={1.16*starve_p} as={1.16*starve_p} pd={2*(4*starve_p+0.29)} ps={2*(4*starve_p+0.29)}
xswitch_p source_p disable top vdd sky130_fd_pr__pfet_01v8 w={3.75*fingers} l=0.15 ad={1.09*fingers} as={1.09*fingers} pd={2*(3.75*fingers+0.29)} ps={2*(3.75*fingers+0.29)} $ 1.5 pfet fingers per inverter finger
xpull out in source_p vdd sky130_fd_pr__pfet_01v8 w={2.5*fingers} l=0.15 ad={0.725*fingers} as={0.725*fingers} pd={2*(2.5*fingers+0.29)} ps={2*(2.5*fingers+0.29)}
xpush out in source_n vss sky130_fd_pr__nfet_01v8 w={fingers} l=0.15 ad={0.29*fingers} as={0.29*fingers} pd={2*(fingers+0.29)} ps={2*(fingers+0.29)}
xswitch_n source_n enable bottom vss sky130_fd_pr__nfet_01v8 w={1.5*fingers} l=0.15 ad={0.435*fingers} as={0.435*fingers} pd={2*(1.5*fingers+0.29)} ps={2*(1.5*fingers+0.29)} $ 1.5 nfet fingers per inverter finger
xstarve_n bottom nstarve vss vss sky130_fd_pr__nfet_01v8 w={4*starve_n} l=0.5 ad={1.16*starve_n} as={1.16*starve_n} pd={2*(4*starve_n+0.29)} ps={2*(4*starve_n+0.29)}
.ends ring_gated_driver

.subckt ring vctrl band0 band1 band2 en spine out nbias vdd vss

* BAND DECODE
* A band bit that is set removes its leg of the control current, so band 0
* has every leg and runs fastest.
xband_p0 bandn0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xband_n0 bandn0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xband_p1 bandn1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xband_n1 bandn1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xband_p2 bandn2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xband_n2 bandn2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* CONTROL CURRENT
* The whole ring current is vctrl over a switched resistance, so each band
* tunes by the same ratio and there is no fixed current from the bias line.
* The native follower conducts from the bottom of the window at every corner
* and its slope is near 0.78 across it. Unit resistor 26 kOhm, res_high_po
* 0.35 by 28 um, shortened from 32.3 um when the drawn cell ran 21% slow at ss.
xvtoi pin vctrl control_source vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.9 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ native, two fingers of 10 um
xbase0 control_source base_1 vss sky130_fd_pr__res_high_po w=0.35 l=28 $ four units, band 7
xbase1 base_1 base_2 vss sky130_fd_pr__res_high_po w=0.35 l=28
xbase2 base_2 base_3 vss sky130_fd_pr__res_high_po w=0.35 l=28
xbase3 base_3 vss vss sky130_fd_pr__res_high_po w=0.35 l=28
xleg0_r0 control_source leg0_r_1 vss sky130_fd_pr__res_high_po w=0.35 l=28 $ eight units, one step
xleg0_r1 leg0_r_1 leg0_r_2 vss sky130_fd_pr__res_high_po w=0.35 l=28
xleg0_r2 leg0_r_2 leg0_r_3 vss sky130_fd_pr__res_high_po w=0.35 l=28
xleg0_r3 leg0_r_3 leg0_r_4 vss sky130_fd_pr__res_high_po w=0.35 l=28
xleg0_r4 leg0_r_4 leg0_r_5 vss sky130_fd_pr__res_high_po w=0.35 l=28
xleg0_r5 leg0_r_5 leg0_r_6 vss sky130_fd_pr__res_high_po w=0.35 l=28
xleg0_r6 leg0_r_6 leg0_r_7 vss sky130_fd_pr__res_high_po w=0.35 l=28
xleg0_r7 leg0_r_7 leg0 vss sky130_fd_pr__res_high_po w=0.35 l=28
xleg1_r0 control_source leg1_r_1 vss sky130_fd_pr__res_high_po w=0.35 l=28 $ four units, two steps
xleg1_r1 leg1_r_1 leg1_r_2 vss sky130_fd_pr__res_high_po w=0.35 l=28
xleg1_r2 leg1_r_2 leg1_r_3 vss sky130_fd_pr__res_high_po w=0.35 l=28
xleg1_r3 leg1_r_3 leg1 vss sky130_fd_pr__res_high_po w=0.35 l=28
xleg2_r0 control_source leg2_r_1 vss sky130_fd_pr__res_high_po w=0.35 l=28 $ two units, four steps
xleg2_r1 leg2_r_1 leg2 vss sky130_fd_pr__res_high_po w=0.35 l=28
xleg0 leg0 bandn0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switches scale with their legs
xleg1 leg1 bandn1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xleg2 leg2 bandn2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* REFERENCE
* The follower's source reaches 1.15 V, so its drain must stay near the
* supply. A sparse low-threshold pfet shifts the reference gate below pin,
* which sits 0.2 to 0.6 V under vdd instead of a diode's 0.75 V. The
* reference and its copy are 1 um long. At 0.5 um their different drain
* voltages put the copy 1.4 to 2 times above the reference, at 1 um 1.03 to
* 1.12 times, and at 2 um their gates held pgate to a 2.4 ns lag.
xreference pin pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ a quarter of the 2 um gate area
xshift pgate pgate pin pin sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ own well, a fortieth of the reference's density
xshift_sink pgate vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=140 $ about 1.5 uA
xshift_cap pin pgate sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF, ties pin to the gate above the loop's bandwidth

* STARVING REFERENCES
* Each starving line carries 6 pF or more of gates, and a vctrl step moves
* the ring only as fast as the line's diode charges them. The diodes run at
* 16 and 20 times the reference, so the lines settle within 4 ns; with one
* finger each they took 25 to 70 ns. Both lines are fed side by side from a
* small diode node, the nstarve line through a small pfet bridge rather than
* from pstarve, so that their lags do not add. The sinks on that node are
* units of its own finger, since a wide device falls in another model bin
* and put the lines up to 1.4 times too high at ss. The diodes hold the lines
* against the stage kicks without decoupling capacitors.
xcopy nreference pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one to one
xnreference nreference nreference vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ short unit, so the node turns within 0.6 ns
xpsink pstarve nreference vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 m=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twenty units, pstarve at 20 times the reference
xpdiode pstarve pstarve vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.5 ad=46.4 as=46.4 pd=320.6 ps=320.6 $ 40 starving pfet fingers, each at half the reference
xbridge_sink bridge nreference vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four units
xbridge bridge bridge vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 8 pfet fingers, a quarter of the source it drives
xnsource nstarve bridge vdd vdd sky130_fd_pr__pfet_01v8 w=128 l=0.5 ad=37.1 as=37.1 pd=256.6 ps=256.6 $ 32 fingers, nstarve at 16 times the reference
xndiode nstarve nstarve vss vss sky130_fd_pr__nfet_01v8 w=64 l=0.5 ad=18.6 as=18.6 pd=128.6 ps=128.6 $ 16 starving nfet fingers, so stage 1 runs at 9 times the reference

* ENABLE
* Both switch lines are buffered here. A slow disable line once let the b
* chain run a lap before stage 0 could pull up, and the ring latched.
xenable_in_p enable_early en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ small load on the port
xenable_in_n enable_early en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xenable_p enable enable_early vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ drives 42 um of nfet switches
xenable_n enable enable_early vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdisable_p disable enable vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ drives 105 um of pfet switches and the spine hold
xdisable_n disable enable vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58

* STAGE 0
* Stage 0 drives the coupling gate, the spine share and the balance load.
* Its starving devices are 2.5 times the usual ratio so that it can swing
* the spine with its share of the current. Both stage 0 drivers and the
* keeper into a0n are gated. The keeper into b0n stays on, so a disabled
* ring rests with every pair complementary and starts at once when enabled.
xa0 b3n a0n pstarve nstarve enable disable vdd vss ring_gated_driver fingers=10 starve_n=75 starve_p=125
xb0 a3n b0n pstarve nstarve enable disable vdd vss ring_gated_driver fingers=10 starve_n=75 starve_p=125
xka0 b0n a0n pstarve nstarve enable disable vdd vss ring_gated_driver fingers=4 starve_n=30 starve_p=50 $ 0.4 of stage 0
xkb0 a0n b0n pstarve nstarve vdd vss ring_driver fingers=4 starve_n=30 starve_p=50

* STAGES 1 TO 3
* Three times the first ring's stages, which topped out at 1115 MHz at ss
* unstarved once the wire loads of the drawn cell were added. Tapered toward
* stage 0, whose large input stage 3 must drive.
xa1 a0n a1n pstarve nstarve vdd vss ring_driver fingers=3 starve_n=9 starve_p=15
xb1 b0n b1n pstarve nstarve vdd vss ring_driver fingers=3 starve_n=9 starve_p=15
xa2 a1n a2n pstarve nstarve vdd vss ring_driver fingers=5 starve_n=15 starve_p=25
xb2 b1n b2n pstarve nstarve vdd vss ring_driver fingers=5 starve_n=15 starve_p=25
xa3 a2n a3n pstarve nstarve vdd vss ring_driver fingers=8 starve_n=24 starve_p=40
xb3 b2n b3n pstarve nstarve vdd vss ring_driver fingers=8 starve_n=24 starve_p=40

* KEEPERS
* About a third of the delay inverter they sit beside.
xka1 b1n a1n pstarve nstarve vdd vss ring_driver fingers=1 starve_n=3 starve_p=5
xkb1 a1n b1n pstarve nstarve vdd vss ring_driver fingers=1 starve_n=3 starve_p=5
xka2 b2n a2n pstarve nstarve vdd vss ring_driver fingers=2 starve_n=6 starve_p=10
xkb2 a2n b2n pstarve nstarve vdd vss ring_driver fingers=2 starve_n=6 starve_p=10
xka3 b3n a3n pstarve nstarve vdd vss ring_driver fingers=3 starve_n=9 starve_p=15
xkb3 a3n b3n pstarve nstarve vdd vss ring_driver fingers=3 starve_n=9 starve_p=15

* COUPLING
xcouple_n a0n vdd spine vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ always on, about 100 Ohm with the pfet
xcouple_p a0n vss spine vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xbalance b0n vss sky130_fd_pr__cap_mim_m3_1 w=5.9 l=5.9 $ 70 fF, matches the spine share on a0n

* TAP
* The tap is read on the spine side of the coupling gate. Under mismatch each
* a0n leads the spine by its own drop across the gate, and one sample put
* them 19 ps apart while the four spine taps agreed within 1 ps.
rtap spine out sky130_fd_pr__res_generic_m4 w=2 l=10 $ spine to tap buffer

* SPINE HOLD
* A 0.5 uA sink from the bias keeps an idle spine low. The bias line feeds
* nothing else in the ring.
xhold spine disable hold_source vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch only
xhold_sink hold_source nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 0.05 of the reference
.ends ring
