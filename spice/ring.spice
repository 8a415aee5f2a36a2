* STARVED DRIVER
* Unit fingers: inverter nfet 1 um and pfet 2.5 um at L = 0.15, starving nfet
* and pfet 2 um at L = 0.5. A driver has the given number of each.
.subckt ring_driver in out pstarve nstarve vdd vss fingers=5 starve_n=15 starve_p=30
xstarve_p top pstarve vdd vdd sky130_fd_pr__pfet_01v8 w={2*starve_p} l=0.5 ad={0.58*starve_p} as={0.58*starve_p} pd={2*(2*starve_p+0.29)} ps={2*(2*starve_p+0.29)}
xpull out in top vdd sky130_fd_pr__pfet_01v8 w={2.5*fingers} l=0.15 ad={0.725*fingers} as={0.725*fingers} pd={2*(2.5*fingers+0.29)} ps={2*(2.5*fingers+0.29)} $ 2.5 times the nfet for equal edges
xpush out in bottom vss sky130_fd_pr__nfet_01v8 w={fingers} l=0.15 ad={0.29*fingers} as={0.29*fingers} pd={2*(fingers+0.29)} ps={2*(fingers+0.29)}
xstarve_n bottom nstarve vss vss sky130_fd_pr__nfet_01v8 w={2*starve_n} l=0.5 ad={0.58*starve_n} as={0.58*starve_n} pd={2*(2*starve_n+0.29)} ps={2*(2*starve_n+0.29)}
.ends ring_driver

* GATED STARVED DRIVER
* The switches sit between the starving devices and the inverter, so a
* disabled driver leaves its output floating rather than pulled to a rail.
.subckt ring_gated_driver in out pstarve nstarve enable disable vdd vss fingers=12 starve_n=36 starve_p=72
xstarve_p top pstarve vdd vdd sky130_fd_pr__pfet_01v8 w={2*starve_p} l=0.5 ad={0.58*starve_p} as={0.58*starve_p} pd={2*(2*starve_p+0.29)} ps={2*(2*starve_p+0.29)}
xswitch_p source_p disable top vdd sky130_fd_pr__pfet_01v8 w={3.75*fingers} l=0.15 ad={1.09*fingers} as={1.09*fingers} pd={2*(3.75*fingers+0.29)} ps={2*(3.75*fingers+0.29)} $ 1.5 pfet fingers per inverter finger
xpull out in source_p vdd sky130_fd_pr__pfet_01v8 w={2.5*fingers} l=0.15 ad={0.725*fingers} as={0.725*fingers} pd={2*(2.5*fingers+0.29)} ps={2*(2.5*fingers+0.29)}
xpush out in source_n vss sky130_fd_pr__nfet_01v8 w={fingers} l=0.15 ad={0.29*fingers} as={0.29*fingers} pd={2*(fingers+0.29)} ps={2*(fingers+0.29)}
xswitch_n source_n enable bottom vss sky130_fd_pr__nfet_01v8 w={1.5*fingers} l=0.15 ad={0.435*fingers} as={0.435*fingers} pd={2*(1.5*fingers+0.29)} ps={2*(1.5*fingers+0.29)} $ 1.5 nfet fingers per inverter finger
xstarve_n bottom nstarve vss vss sky130_fd_pr__nfet_01v8 w={2*starve_n} l=0.5 ad={0.58*starve_n} as={0.58*starve_n} pd={2*(2*starve_n+0.29)} ps={2*(2*starve_n+0.29)}
.ends ring_gated_driver

* BAND CELL
* One node's capacitors. Unit MIM 3.5 by 3.5 um, about 25 fF, its bottom
* plate on the switch side. A set bit closes its switches and adds its units.
* An open switch leaves its plate to follow the node, clamped near ground by
* the switch itself, so the open units still cost band 0 a few percent.
.subckt ring_band node select0 select1 select2 vss
xcap0 node plate0 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ one unit
xcap1a node plate1 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ two units
xcap1b node plate1 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcap2a node plate2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ four units
xcap2b node plate2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcap2c node plate2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcap2d node plate2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xswitch0 plate0 select0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=2 ad=0.0725 as=0.145 pd=0.29 ps=1.58 $ about 0.5 kOhm, 12 ps with its unit, two fingers about a shared plate column
xswitch1 plate1 select1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=4 ad=0.0725 as=0.145 pd=0.29 ps=1.58 $ switches scale with their units
xswitch2 plate2 select2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=8 ad=0.0725 as=0.145 pd=0.29 ps=1.58
.ends ring_band

.subckt ring vctrl band0 band1 band2 en spine out nbias vdd vss

* CONTROL CURRENT
* The ring current is vctrl over one resistor in every band, so the control
* current stays high and the band sets the range. The native follower
* conducts from the bottom of the window at every corner and its slope is
* near 0.78 across it.
xvtoi pin vctrl control_source vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.9 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ native, two fingers of 10 um
xcontrol0 control_source control_middle vss sky130_fd_pr__res_high_po w=0.35 l=14 $ one unit and three in parallel, 17.3 kOhm; 13 kOhm left bands 0 and 1 apart at ss
xcontrol1 control_middle vss vss sky130_fd_pr__res_high_po w=0.35 l=14
xcontrol2 control_middle vss vss sky130_fd_pr__res_high_po w=0.35 l=14
xcontrol3 control_middle vss vss sky130_fd_pr__res_high_po w=0.35 l=14

* REFERENCE
* The follower's source reaches 1.15 V, so its drain must stay near the
* supply. A sparse low-threshold pfet shifts the reference gate below pin,
* which sits 0.2 to 0.6 V under vdd instead of a diode's 0.75 V.
xreference pin pgate reference_source vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ reference unit, four fingers of 2.5 um
xreference_r0 vdd reference_source vss sky130_fd_pr__res_high_po w=0.35 l=14 $ four resistor units in parallel under a pfet unit
xreference_r1 vdd reference_source vss sky130_fd_pr__res_high_po w=0.35 l=14
xreference_r2 vdd reference_source vss sky130_fd_pr__res_high_po w=0.35 l=14
xreference_r3 vdd reference_source vss sky130_fd_pr__res_high_po w=0.35 l=14
xshift pgate pgate pin pin sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ own well, a fortieth of the reference's density
xshift_sink pgate vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=140 $ about 1.5 uA
xshift_cap pin pgate sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF, ties pin to the gate above the loop's bandwidth

* NSTARVE LINE
* Two pfet units copy the reference into the nstarve diode. The line units
* are four times the starving finger's length, so their flicker noise falls
* with their area. The ring is starved lightly. At the top of the window the
* stages run near their own speed, the nstarve line sets the tuning within a
* band and the band sets the range. With one line unit each band tuned by only
* 1.18 at ss, and with three the top fell to 720 MHz.
xncopy0 ncopy_source0 pgate nstarve vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ two reference units, line at twice the reference
xncopy1 ncopy_source1 pgate nstarve vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xncopy0_r0 vdd ncopy_source0 vss sky130_fd_pr__res_high_po w=0.35 l=14
xncopy0_r1 vdd ncopy_source0 vss sky130_fd_pr__res_high_po w=0.35 l=14
xncopy0_r2 vdd ncopy_source0 vss sky130_fd_pr__res_high_po w=0.35 l=14
xncopy0_r3 vdd ncopy_source0 vss sky130_fd_pr__res_high_po w=0.35 l=14
xncopy1_r0 vdd ncopy_source1 vss sky130_fd_pr__res_high_po w=0.35 l=14
xncopy1_r1 vdd ncopy_source1 vss sky130_fd_pr__res_high_po w=0.35 l=14
xncopy1_r2 vdd ncopy_source1 vss sky130_fd_pr__res_high_po w=0.35 l=14
xncopy1_r3 vdd ncopy_source1 vss sky130_fd_pr__res_high_po w=0.35 l=14
xndiode nstarve nstarve vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two line units, the nfet side starved at the bottom of the window

* PSTARVE LINE
* A third reference unit feeds an nfet diode, mirrored one to two into the
* pstarve diode. Each nfet unit has its own resistor.
xpcopy pcopy_source pgate nmirror vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one reference unit
xpcopy_r0 vdd pcopy_source vss sky130_fd_pr__res_high_po w=0.35 l=14
xpcopy_r1 vdd pcopy_source vss sky130_fd_pr__res_high_po w=0.35 l=14
xpcopy_r2 vdd pcopy_source vss sky130_fd_pr__res_high_po w=0.35 l=14
xpcopy_r3 vdd pcopy_source vss sky130_fd_pr__res_high_po w=0.35 l=14
xnmirror nmirror nmirror nmirror_source vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit
xnmirror_r nmirror_source vss vss sky130_fd_pr__res_high_po w=0.35 l=14 $ one resistor unit under an nfet unit
xpsink0 pstarve nmirror psink_source0 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two mirror units, line at twice the reference
xpsink1 pstarve nmirror psink_source1 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpsink0_r psink_source0 vss vss sky130_fd_pr__res_high_po w=0.35 l=14
xpsink1_r psink_source1 vss vss sky130_fd_pr__res_high_po w=0.35 l=14
xpdiode pstarve pstarve vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one line unit, the pfet side nearly unstarved

* ENABLE
* Both switch lines are buffered here. A slow disable line once let the b
* chain run a lap before stage 0 could pull up, and the ring latched.
xenable_in_p enable_early en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ small load on the port
xenable_in_n enable_early en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xenable_p enable enable_early vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ drives 41 um of nfet switches
xenable_n enable enable_early vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdisable_p disable enable vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ drives 101 um of pfet switches and the spine hold
xdisable_n disable enable vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58

* BAND SELECT
* Each bit is buffered twice, so the port sees one small gate and the
* switches of eight nodes see a driver of their own.
xselect_early_p0 select_early0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xselect_early_n0 select_early0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xselect_early_p1 select_early1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xselect_early_n1 select_early1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xselect_early_p2 select_early2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xselect_early_n2 select_early2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xselect_p0 select0 select_early0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same driver for every bit, its edges do not matter
xselect_n0 select0 select_early0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xselect_p1 select1 select_early1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xselect_n1 select1 select_early1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xselect_p2 select2 select_early2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xselect_n2 select2 select_early2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* STAGE 0
* Stage 0 drives the coupling gate, the spine share and the balance load,
* about 150 fF more than the other nodes, so it has 12 fingers. Both stage 0
* drivers and the keeper into a0n are gated. The keeper into b0n stays on,
* so a disabled ring rests with every pair complementary and starts at once
* when enabled.
xa0 b3n a0n pstarve nstarve enable disable vdd vss ring_gated_driver fingers=12 starve_n=36 starve_p=72
xb0 a3n b0n pstarve nstarve enable disable vdd vss ring_gated_driver fingers=12 starve_n=36 starve_p=72
xka0 b0n a0n pstarve nstarve enable disable vdd vss ring_gated_driver fingers=3 starve_n=9 starve_p=18 $ a quarter of stage 0
xkb0 a0n b0n pstarve nstarve vdd vss ring_driver fingers=3 starve_n=9 starve_p=18

* STAGES 1 TO 3
* Five fingers, where the node's own devices match its 20 fF of wire. Stage 3
* has seven, since it drives stage 0.
xa1 a0n a1n pstarve nstarve vdd vss ring_driver fingers=5 starve_n=15 starve_p=30
xb1 b0n b1n pstarve nstarve vdd vss ring_driver fingers=5 starve_n=15 starve_p=30
xa2 a1n a2n pstarve nstarve vdd vss ring_driver fingers=5 starve_n=15 starve_p=30
xb2 b1n b2n pstarve nstarve vdd vss ring_driver fingers=5 starve_n=15 starve_p=30
xa3 a2n a3n pstarve nstarve vdd vss ring_driver fingers=7 starve_n=21 starve_p=42 $ tapered into stage 0
xb3 b2n b3n pstarve nstarve vdd vss ring_driver fingers=7 starve_n=21 starve_p=42

* KEEPERS
* One finger, a fifth of stages 1 and 2. Weaker keepers gave a faster ring,
* and every pair still starts complementary from enable.
xka1 b1n a1n pstarve nstarve vdd vss ring_driver fingers=1 starve_n=3 starve_p=6
xkb1 a1n b1n pstarve nstarve vdd vss ring_driver fingers=1 starve_n=3 starve_p=6
xka2 b2n a2n pstarve nstarve vdd vss ring_driver fingers=1 starve_n=3 starve_p=6
xkb2 a2n b2n pstarve nstarve vdd vss ring_driver fingers=1 starve_n=3 starve_p=6
xka3 b3n a3n pstarve nstarve vdd vss ring_driver fingers=1 starve_n=3 starve_p=6
xkb3 a3n b3n pstarve nstarve vdd vss ring_driver fingers=1 starve_n=3 starve_p=6

* BAND CAPACITORS
xband_a0 a0n select0 select1 select2 vss ring_band
xband_b0 b0n select0 select1 select2 vss ring_band
xband_a1 a1n select0 select1 select2 vss ring_band
xband_b1 b1n select0 select1 select2 vss ring_band
xband_a2 a2n select0 select1 select2 vss ring_band
xband_b2 b2n select0 select1 select2 vss ring_band
xband_a3 a3n select0 select1 select2 vss ring_band
xband_b3 b3n select0 select1 select2 vss ring_band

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

* NODE WIRES
.ends ring
