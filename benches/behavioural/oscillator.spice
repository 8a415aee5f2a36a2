* BEHAVIOURAL OSCILLATOR
* Stands in for the four coupled rings in the loop's settling runs. The frequency node carries the
* oscillator's frequency in GHz, so a deck can drive it from a tuning line or from a table of the
* chosen band fitted at its corner.
.subckt behavioural_oscillator vctrl frequency tap0 tap1 tap2 tap3 fbclk vdd vss

* array input load
cinput vctrl vss 400f $ four V-to-I gates and the control wire along the spine

* phase in cycles
* The current is held at zero in the operating point, so the phase starts at zero with no .ic.
bphase vss phase i = (time > 0) * v(frequency)
cphase phase vss 1n
rphase phase vss 1e15

* square wave from the phase
bnode node vss v = {vdd} / 2 * (1 + tanh(12 * sin(2 * pi * v(phase))))

* taps and feedback through the real buffers
xtap0 node tap0 vdd vss tap_buffer
xtap1 node tap1 vdd vss tap_buffer
xtap2 node tap2 vdd vss tap_buffer
xtap3 node tap3 vdd vss tap_buffer
xfeedback node fbclk vdd vss tap_buffer
.ends behavioural_oscillator

* BEHAVIOURAL ARRAY
* A straight tuning line through (vlock, flock) with slope kv; band, enables and nbias are ignored.
.subckt behavioural_array vctrl band0 band1 band2 en0 en1 en2 en3 nbias tap0 tap1 tap2 tap3 fbclk vdd vss
+ params: flock=800e6 vlock=0.85 kv=240e6
bline frequency vss v = 1e-9 * ({flock} + {kv} * (v(vctrl) - {vlock}))
xoscillator vctrl frequency tap0 tap1 tap2 tap3 fbclk vdd vss behavioural_oscillator
.ends behavioural_array
