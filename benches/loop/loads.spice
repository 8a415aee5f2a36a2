* TAP LOADS
* Each tap drives two byte lanes: one clkbuf_16 as the real first load, seven more as the kit's
* input capacitance of 7.4 fF each, and 80 fF of lane wire. All of them sit on vload.
.subckt tap_load tap vload vss
xlane tap vss vss vload vload lane sky130_fd_sc_hd__clkbuf_16
clane lane vss 20f
cinputs tap vss 51.8f
cwire tap vss 80f
.ends tap_load
