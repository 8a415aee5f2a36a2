* BEHAVIOURAL OSCILLATOR AND DIVIDER IN THE PHASE DOMAIN
* Stands in for the array and the divider in the long settling runs. fb is shaped from the oscillator's
* phase divided by n, so the run steps at the reference rate rather than at every ring edge. The
* frequency node carries the oscillator's frequency in GHz. The delay from the ring to fb (feedback
* buffer and divider) is taken as a phase offset at n times the reference frequency. start is the phase
* of the divided wave at time zero, in its own cycles.
.subckt behavioural_feedback vctrl frequency fb vdd vss params: n=8 delay=100e-12 reference=100e6 start=0.55

* array input load
cinput vctrl vss 400f $ four V-to-I gates and the control wire along the spine

* phase in cycles
* The current is held at zero in the operating point, so the phase starts at zero with no .ic.
bphase vss phase i = (time > 0) * v(frequency)
cphase phase vss 1n
rphase phase vss 1e15

* divided square wave through a real buffer
bdivided divided vss v = {vdd} / 2 * (1 + tanh(24 * sin(2 * pi * (v(phase) / {n} + {start - delay * reference}))))
xbuffer divided fb vdd vss tap_buffer
.ends behavioural_feedback
