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

* CONTROL AMPLIFIER
* The ring current is vctrl over a resistor. The amplifier drives the nstarve
* line itself and senses it through a replica of the starving fingers, so the
* line settles with the amplifier's loop and not behind a diode. A native pair
* works over the whole window, 0.45 to 1.25 V, at 1.71 V, and its drains fold
* into pfet cascodes so that the line can sit below vctrl.
xin_plus fold_plus vctrl tail vss sky130_fd_pr__nfet_03v3_nvt w=40 l=0.6 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ ten fingers of 4 um; the native bins end at L = 0.9 and 0.6 gives a third more gm for the lag at ss
xin_minus fold_minus force tail vss sky130_fd_pr__nfet_03v3_nvt w=40 l=0.6 ad=11.6 as=11.6 pd=80.58 ps=80.58
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=18 l=2 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ nine bias units, 100 uA at tt, for 2.9 ns at ss on the drawn cell
xtop_plus fold_plus top_bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=56 l=1 ad=16.24 as=16.24 pd=112.58 ps=112.58 $ seven top units, 12 uA left for each fold at tt; five left none at ss and -40 C
xtop_minus fold_minus top_bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=56 l=1 ad=16.24 as=16.24 pd=112.58 ps=112.58
xcascode_plus mirror fold_bias fold_plus vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcascode_minus drive fold_bias fold_minus vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirror_in mirror mirror mirror_in_source vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small for the fold's pole, degenerated against its flicker noise
xmirror_in_r mirror_in_source vss vss sky130_fd_pr__res_high_po w=0.35 l=5
xmirror_out drive mirror mirror_out_source vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmirror_out_r mirror_out_source vss vss sky130_fd_pr__res_high_po w=0.35 l=5
xdrive drive nstarve sky130_fd_pr__res_generic_po w=1 l=4 $ 200 Ohm, a zero with the line's 2.6 pF, 49 degrees of margin at ff on the schematic where 37 without

* AMPLIFIER BIAS
* One bias unit from the bias cell's ring line. The top sources copy it, and
* its drop in the xhigh resistor holds the folds about 0.25 V under vdd.
xtop_diode top_bias top_bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one unit
xfold_r top_bias fold_bias vss sky130_fd_pr__res_xhigh_po w=0.35 l=3
xbias_sink fold_bias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bias unit, a copy of the bias cell's diode

* REPLICA
* A long nfet at the line's gate voltage. Its current, mirrored into the
* force resistor, closes the loop at vctrl, so the line settles where the
* replica carries vctrl over the resistor.
xreplica sense drive vss vss sky130_fd_pr__nfet_01v8 w=12 l=3.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ three fingers of 4 um, 70 uA at 0.85 V; at 55 uA the line was noisier than behind the diode
xsense sense sense sense_source vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ short for the loop's pole, wide for room at 1.25 V and ss
xsense_r0 vdd sense_source vss sky130_fd_pr__res_high_po w=0.35 l=2.8 $ four units in parallel, 0.94 kOhm
xsense_r1 vdd sense_source vss sky130_fd_pr__res_high_po w=0.35 l=2.8
xsense_r2 vdd sense_source vss sky130_fd_pr__res_high_po w=0.35 l=2.8
xsense_r3 vdd sense_source vss sky130_fd_pr__res_high_po w=0.35 l=2.8
xcopy force sense copy_source vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcopy_r0 vdd copy_source vss sky130_fd_pr__res_high_po w=0.35 l=2.8
xcopy_r1 vdd copy_source vss sky130_fd_pr__res_high_po w=0.35 l=2.8
xcopy_r2 vdd copy_source vss sky130_fd_pr__res_high_po w=0.35 l=2.8
xcopy_r3 vdd copy_source vss sky130_fd_pr__res_high_po w=0.35 l=2.8

* FORCE RESISTOR
* Mostly n diffusion, whose resistance rises 26% from -40 to 125 C: at a fixed
* current the ring runs 30% faster hot at the bottom of the window, and this
* slope cancels most of it. The poly head keeps the diffusion's capacitance
* off the amplifier's input.
xforce_r force force_middle vss sky130_fd_pr__res_high_po w=0.35 l=1.62
xforce_nd force_middle vss vss sky130_fd_pr__res_generic_nd w=0.42 l=33.3

* NSTARVE AND PSTARVE LINES
* The pstarve line is tied to vss: its fingers run fully on. At the lock
* point the line had moved under 10 mV over the window and carried 3.8 pF,
* and tied off it adds no lag and no noise.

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
xa0 b3n a0n vss nstarve enable disable vdd vss ring_gated_driver fingers=12 starve_n=36 starve_p=72
xb0 a3n b0n vss nstarve enable disable vdd vss ring_gated_driver fingers=12 starve_n=36 starve_p=72
xka0 b0n a0n vss nstarve enable disable vdd vss ring_gated_driver fingers=3 starve_n=9 starve_p=18 $ a quarter of stage 0
xkb0 a0n b0n vss nstarve vdd vss ring_driver fingers=3 starve_n=9 starve_p=18

* STAGES 1 TO 3
* Five fingers, where the node's own devices match its 20 fF of wire. Stage 3
* has seven, since it drives stage 0.
xa1 a0n a1n vss nstarve vdd vss ring_driver fingers=5 starve_n=15 starve_p=30
xb1 b0n b1n vss nstarve vdd vss ring_driver fingers=5 starve_n=15 starve_p=30
xa2 a1n a2n vss nstarve vdd vss ring_driver fingers=5 starve_n=15 starve_p=30
xb2 b1n b2n vss nstarve vdd vss ring_driver fingers=5 starve_n=15 starve_p=30
xa3 a2n a3n vss nstarve vdd vss ring_driver fingers=7 starve_n=21 starve_p=42 $ tapered into stage 0
xb3 b2n b3n vss nstarve vdd vss ring_driver fingers=7 starve_n=21 starve_p=42

* KEEPERS
* One finger, a fifth of stages 1 and 2. Weaker keepers gave a faster ring,
* and every pair still starts complementary from enable.
xka1 b1n a1n vss nstarve vdd vss ring_driver fingers=1 starve_n=3 starve_p=6
xkb1 a1n b1n vss nstarve vdd vss ring_driver fingers=1 starve_n=3 starve_p=6
xka2 b2n a2n vss nstarve vdd vss ring_driver fingers=1 starve_n=3 starve_p=6
xkb2 a2n b2n vss nstarve vdd vss ring_driver fingers=1 starve_n=3 starve_p=6
xka3 b3n a3n vss nstarve vdd vss ring_driver fingers=1 starve_n=3 starve_p=6
xkb3 a3n b3n vss nstarve vdd vss ring_driver fingers=1 starve_n=3 starve_p=6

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
