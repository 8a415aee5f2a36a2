* TAP LOADS
* Each tap drives two byte lanes: one clkbuf_16 as the real first load, seven more as the kit's
* input capacitance of 7.4 fF each, and 80 fF of lane wire. All of them sit on vload.
.subckt tap_load tap vload vss
xlane tap vss vss vload vload lane sky130_fd_sc_hd__clkbuf_16
clane lane vss 20f
cinputs tap vss 51.8f
cwire tap vss 80f
.ends tap_load

* JOINED TAP LOADS
* The same load with the kit's clkbuf_16 written as its four kinds of finger, each joined into one
* device with m, 4 devices for 40. The four loads of a whole-PLL deck were 160 of its transistors.
* Under mismatch the joined load draws fewer numbers, which moves the draws of every device after it,
* so a deck under mismatch places these loads after its other blocks.
.subckt joined_tap_load tap vload vss
xlane tap vss vload lane joined_clkbuf_16
clane lane vss 20f
cinputs tap vss 51.8f
cwire tap vss 80f
.ends joined_tap_load

.subckt joined_clkbuf_16 input vss vdd output
xinput_up middle input vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=4 $ the cell's 4 input pull-up fingers
xinput_down middle input vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 $ its 4 input pull-down fingers
xoutput_up output middle vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=16 $ its 16 output pull-up fingers
xoutput_down output middle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 $ its 16 output pull-down fingers
.ends joined_clkbuf_16
