* SUPPLIES
vsupply vdd 0 {vdd}
vground vss 0 0
vload vload 0 {vdd}

* BIAS
xbias nbias_ring nbias_pump nbias_preset bias_preset vss vss vdd vss bias
cnbias_ring nbias_ring vss 150f $ wire, bias line along the spine

* CONTROLS
* The ring rests disabled in its operating point and is enabled at 1 ns.
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0
vtune tune 0 0.85
venable enable_source 0 pulse(0 {vdd} 1n 50p 50p 1 2)
renable enable_source enable 1k
cenable enable vss 10f

* RING AND LOADS
xring tune band0 band1 band2 enable spine_share tap nbias_ring vdd vss ring
xtap tap lane vdd vss tap_buffer
xlane lane vss vload lane_out joined_clkbuf_16
clane lane_out vss 20f
cinputs lane vss 51.8f $ seven more clkbuf_16 inputs
cwire lane vss 80f $ lane wire
cspine spine_share vss 68f $ quarter of the spine
