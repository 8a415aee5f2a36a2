* STARVED DRIVER
* The inverter is at minimum length. At 0.3 um the unstarved ring topped out
* near 790 MHz at tt, below the 1220 MHz that band 0 needs. The starving
* devices set the current and so the frequency, and they are 0.5 um long to
* keep their flicker noise down.
.subckt ring_driver in out pstarve nstarve vdd vss width_n=1 width_p=2.5 starve_n=12 starve_p=20
xstarve_p top pstarve vdd vdd sky130_fd_pr__pfet_01v8 w={starve_p} l=0.5 ad={0.29*starve_p} as={0.29*starve_p} pd={2*(starve_p+0.29)} ps={2*(starve_p+0.29)}
xpull out in top vdd sky130_fd_pr__pfet_01v8 w={width_p} l=0.15 ad={0.29*width_p} as={0.29*width_p} pd={2*(width_p+0.29)} ps={2*(width_p+0.29)}
xpush out in bottom vss sky130_fd_pr__nfet_01v8 w={width_n} l=0.15 ad={0.29*width_n} as={0.29*width_n} pd={2*(width_n+0.29)} ps={2*(width_n+0.29)}
xstarve_n bottom nstarve vss vss sky130_fd_pr__nfet_01v8 w={starve_n} l=0.5 ad={0.29*starve_n} as={0.29*starve_n} pd={2*(starve_n+0.29)} ps={2*(starve_n+0.29)}
ctop top vss 0.5f $ wire, starved rail stub
cbottom bottom vss 0.5f $ wire, starved rail stub
.ends ring_driver

* GATED STARVED DRIVER
* The switches sit between the starving devices and the inverter, so a
* disabled driver leaves its output floating rather than pulled to a rail.
.subckt ring_gated_driver in out pstarve nstarve enable disable vdd vss width_n=1 width_p=2.5 starve_n=12 starve_p=20
xstarve_p top pstarve vdd vdd sky130_fd_pr__pfet_01v8 w={starve_p} l=0.5 ad={0.29*starve_p} as={0.29*starve_p} pd={2*(starve_p+0.29)} ps={2*(starve_p+0.29)}
xswitch_p source_p disable top vdd sky130_fd_pr__pfet_01v8 w={1.5*width_p} l=0.15 ad={0.435*width_p} as={0.435*width_p} pd={2*(1.5*width_p+0.29)} ps={2*(1.5*width_p+0.29)}
xpull out in source_p vdd sky130_fd_pr__pfet_01v8 w={width_p} l=0.15 ad={0.29*width_p} as={0.29*width_p} pd={2*(width_p+0.29)} ps={2*(width_p+0.29)}
xpush out in source_n vss sky130_fd_pr__nfet_01v8 w={width_n} l=0.15 ad={0.29*width_n} as={0.29*width_n} pd={2*(width_n+0.29)} ps={2*(width_n+0.29)}
xswitch_n source_n enable bottom vss sky130_fd_pr__nfet_01v8 w={1.5*width_n} l=0.15 ad={0.435*width_n} as={0.435*width_n} pd={2*(1.5*width_n+0.29)} ps={2*(1.5*width_n+0.29)}
xstarve_n bottom nstarve vss vss sky130_fd_pr__nfet_01v8 w={starve_n} l=0.5 ad={0.29*starve_n} as={0.29*starve_n} pd={2*(starve_n+0.29)} ps={2*(starve_n+0.29)}
ctop top vss 0.5f $ wire, starved rail stub
csource_p source_p vss 0.5f $ wire, switch to inverter
csource_n source_n vss 0.5f $ wire, switch to inverter
cbottom bottom vss 0.5f $ wire, starved rail stub
.ends ring_gated_driver

* BAND CAPACITORS
* Binary weights of side by side, side by 2 side and 2 side by 2 side, each
* switched to ground at its bottom plate by a switch that scales with it.
.subckt ring_band node band0 band1 band2 vss side=1.37 switch=0.5
xunit node plate0 sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
xdouble node plate1 sky130_fd_pr__cap_mim_m3_1 w={side} l={2*side}
xquad node plate2 sky130_fd_pr__cap_mim_m3_1 w={2*side} l={2*side}
xswitch0 plate0 band0 vss vss sky130_fd_pr__nfet_01v8 w={switch} l=0.15 ad={0.29*switch} as={0.29*switch} pd={2*(switch+0.29)} ps={2*(switch+0.29)}
xswitch1 plate1 band1 vss vss sky130_fd_pr__nfet_01v8 w={2*switch} l=0.15 ad={0.58*switch} as={0.58*switch} pd={2*(2*switch+0.29)} ps={2*(2*switch+0.29)}
xswitch2 plate2 band2 vss vss sky130_fd_pr__nfet_01v8 w={4*switch} l=0.15 ad={1.16*switch} as={1.16*switch} pd={2*(4*switch+0.29)} ps={2*(4*switch+0.29)}
cplate0 plate0 vss 0.5f $ wire, plate to switch
cplate1 plate1 vss 0.5f $ wire, plate to switch
cplate2 plate2 vss 0.5f $ wire, plate to switch
.ends ring_band

.subckt ring vctrl band0 band1 band2 en spine out nbias vdd vss

* BIAS FILTER
xfilter nbias nbias_quiet vss sky130_fd_pr__res_high_po w=0.35 l=20 $ about 19 kOhm
xfilter_cap nbias_quiet vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF, corner near 8 MHz
cnbias nbias vss 5f $ wire, bias line entry

* CONTROL CURRENT
* The control and fixed currents meet in a low-threshold diode, so that the
* V-to-I drain keeps 0.4 V of headroom at the top of the window. A plain
* pfet diode here sat at 0.4 V and starved the V-to-I at 1.25 V.
xvtoi pcontrol vctrl degenerate vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ low threshold, conducts from the window bottom
xdegenerate degenerate vss vss sky130_fd_pr__res_high_po w=1.41 l=93 $ about 22 kOhm, 28 uA at 1.25 V
xfixed pcontrol nbias_quiet vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA sets the bottom of each band
xpcontrol pcontrol pcontrol vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ low density, Vsg near 0.75 V
cdegenerate degenerate vss 1f $ wire
cpcontrol pcontrol vss 3f $ wire

* STARVING REFERENCES
xcopy nstarve pcontrol vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ one to one
xndiode nstarve nstarve vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ starving nfets are 12 width_n of it
xpsink pstarve nstarve vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one to one
xpdiode pstarve pstarve vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ starving pfets are 8 width_p of it
xpdecouple pstarve vdd sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ 0.5 pF holds the line against stage kicks
xndecouple nstarve vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ 0.5 pF
cpstarve pstarve vss 10f $ wire, runs along all stages
cnstarve nstarve vss 10f $ wire, runs along all stages

* ENABLE
* Both switch lines are buffered here. A slow disable line once let the b
* chain run a lap before stage 0 could pull up, and the ring latched.
xenable_in_p enable_early en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ small load on the port
xenable_in_n enable_early en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xenable_p enable enable_early vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives 30 um of nfet switches
xenable_n enable enable_early vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdisable_p disable enable vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ drives 60 um of pfet switches and the spine hold
xdisable_n disable enable vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
cenable_early enable_early vss 1f $ wire
cenable enable vss 5f $ wire, to stage 0 switches
cdisable disable vss 5f $ wire, to stage 0 switches

* STAGE 0
* Stage 0 drives the coupling gate, the spine share and the balance load,
* about six times the load of the other stages, so it is six times their
* size. Its starving devices are 2.5 times the usual ratio so that it can
* swing the spine with its share of the current. Both stage 0 drivers and
* the keeper into a0n are gated. The keeper into b0n stays on, so a disabled
* ring rests with every pair complementary and starts at once when enabled.
xa0 b3n a0n pstarve nstarve enable disable vdd vss ring_gated_driver width_n=6 width_p=15 starve_n=180 starve_p=300
xb0 a3n b0n pstarve nstarve enable disable vdd vss ring_gated_driver width_n=6 width_p=15 starve_n=180 starve_p=300
xka0 b0n a0n pstarve nstarve enable disable vdd vss ring_gated_driver width_n=2 width_p=5 starve_n=60 starve_p=100 $ a third of stage 0
xkb0 a0n b0n pstarve nstarve vdd vss ring_driver width_n=2 width_p=5 starve_n=60 starve_p=100 $ a third of stage 0

* STAGES 1 TO 3
* Tapered toward stage 0, whose large input stage 3 must drive.
xa1 a0n a1n pstarve nstarve vdd vss ring_driver width_n=1 width_p=2.5 starve_n=12 starve_p=20 $ pfet 2.5 times for equal edges
xb1 b0n b1n pstarve nstarve vdd vss ring_driver width_n=1 width_p=2.5 starve_n=12 starve_p=20
xa2 a1n a2n pstarve nstarve vdd vss ring_driver width_n=1.6 width_p=4 starve_n=19.2 starve_p=32 $ 1.6 times stage 1
xb2 b1n b2n pstarve nstarve vdd vss ring_driver width_n=1.6 width_p=4 starve_n=19.2 starve_p=32
xa3 a2n a3n pstarve nstarve vdd vss ring_driver width_n=2.8 width_p=7 starve_n=33.6 starve_p=56 $ 1.75 times stage 2
xb3 b2n b3n pstarve nstarve vdd vss ring_driver width_n=2.8 width_p=7 starve_n=33.6 starve_p=56

* KEEPERS
* About a third of the delay inverter they sit beside.
xka1 b1n a1n pstarve nstarve vdd vss ring_driver width_n=0.42 width_p=0.84 starve_n=5.04 starve_p=6.72
xkb1 a1n b1n pstarve nstarve vdd vss ring_driver width_n=0.42 width_p=0.84 starve_n=5.04 starve_p=6.72
xka2 b2n a2n pstarve nstarve vdd vss ring_driver width_n=0.55 width_p=1.35 starve_n=6.6 starve_p=10.8
xkb2 a2n b2n pstarve nstarve vdd vss ring_driver width_n=0.55 width_p=1.35 starve_n=6.6 starve_p=10.8
xka3 b3n a3n pstarve nstarve vdd vss ring_driver width_n=0.95 width_p=2.35 starve_n=11.4 starve_p=18.8
xkb3 a3n b3n pstarve nstarve vdd vss ring_driver width_n=0.95 width_p=2.35 starve_n=11.4 starve_p=18.8

* BAND
* The unit capacitor on each node is about a fifth of that node's own load,
* so band 7 slows the ring by about 2.4 times at the bottom of the window.
xbanda0 a0n band0 band1 band2 vss ring_band side=3.25 switch=3 $ 21 fF unit
xbandb0 b0n band0 band1 band2 vss ring_band side=3.25 switch=3
xbanda1 a1n band0 band1 band2 vss ring_band side=1.1 switch=0.42 $ 2.4 fF unit
xbandb1 b1n band0 band1 band2 vss ring_band side=1.1 switch=0.42
xbanda2 a2n band0 band1 band2 vss ring_band side=1.37 switch=0.5 $ 3.8 fF unit
xbandb2 b2n band0 band1 band2 vss ring_band side=1.37 switch=0.5
xbanda3 a3n band0 band1 band2 vss ring_band side=1.82 switch=0.84 $ 6.6 fF unit
xbandb3 b3n band0 band1 band2 vss ring_band side=1.82 switch=0.84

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
* A 0.5 uA sink from the bias keeps an idle spine low.
xhold spine disable hold_source vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch only
xhold_sink hold_source nbias_quiet vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 0.05 of the reference
chold hold_source vss 0.5f $ wire

* NODE WIRES
ca0n a0n vss 3f $ wire, stage 0 to coupling gate
cb0n b0n vss 3f $ wire, stage 0 to balance load
ca1n a1n vss 2f $ wire
cb1n b1n vss 2f $ wire
ca2n a2n vss 2f $ wire
cb2n b2n vss 2f $ wire
ca3n a3n vss 2f $ wire, crosses to b0
cb3n b3n vss 2f $ wire, crosses to a0
.ends ring
