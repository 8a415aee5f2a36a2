# Design failures

Each entry is a design or bench failure met while building the first loop, with its cause and the fix that went in. The runs named are scratch or `signoff sim` runs of the named bench.

## Bias

**Bias stuck at zero current at ss and -40 C.** A standard pfet diode needs 1.48 V there, and the nmos diode another 0.88 V, which is more than the 1.71 V supply. The pmos side of the beta multiplier is now lvt and the nmos core is wider.

**Start-up pull-up too strong.** At l = 4 the pull-up kept the kick device on and the core sat at 1.8 uA. The pull-up is now under 1 uA against a 10 uA pull-down.

**Start-up pull-up failed its model check at ss.** The w = 0.42, l = 20 bin of the pfet gives a negative Pclm and ngspice stops. The pull-up uses l = 15.

## Charge pump and buffer

**Pump reference a fifth short.** A pmos-input amplifier driving an nfet pass device could not reach the 1.07 V gate that it needed, so the reference sat 85 mV low and Icp was 34 uA instead of 44. An nmos-lvt amplifier at 0.469 vdd now drives the pmos gate line directly.

**Pump bench too slow.** With the four disabled rings and the spine on vctrl, one run took over 8 minutes, and the DC sweeps needed gmin stepping at every point. The pump bench now carries one ring for its gain and 200 fF for the others' control gates, and the match and Icp R sweeps moved to their own deck.

## PFD

**up stuck low at ff.** The cross-coupled pair that aligns the output crossings drove the state node back through the pass gate, because only a 0.42 um device held that node. A head inverter now sits between the state node and the driver.

**Reset pulse too long in the first cut.** The first cut gave 357, 418 and 303 ps at tt, ss and ff, set by a slow three-high pfet stack and a 180 ps driver. The set stack and driver were resized and the reset path rebuilt.

**Reset pulse spread too wide over corners.** A balanced reset inverter on the slow RC edge gave about 2 to 1 over the corners (249, 332 and 183 ps). The delay node now falls towards a high-threshold reset inverter, which gave 203, 237 and 163 ps.

**Reset pulse of 268 ps at ss, -40 C and 1.71 V.** The reset inverter's threshold of vdd - |Vtp| drops where Vt is high and the die is cold. The reset loop uses low-threshold devices and the resistor was retuned, which gives 156 to 243 ps over the seven conditions run.

**Up and down delays 2.3 ps apart.** One NAND stack loads its two inputs unequally. The reset gate is now two stacks in swapped order.

**Crossings of up and upb 12 ps apart.** The 4 um output pfets were too strong for their complements. The outputs are 3 and 1.5 um, which gives about 4 ps.

## Divider

**Glitch hazard on fb.** A TSPC output stage glitches briefly at a rising clock, and the PFD would take the recovery as an fb edge. The output is retimed by a static master-slave flip-flop. The glitch was not seen in a run; the fix follows from the circuit.

## Benches

**Timestep too small at clock edges.** ngspice stopped with a step of 1e-23 s where a source's breakpoint fell on an edge of the behavioural oscillator, and in the pump bench at a reference edge with a 20 ps step limit. The pump bench uses a 17 ps limit, and the replica driver's pulse starts at 5.137 ns, clear of the oscillator's grid.

**The XSPICE oscillator stopped the closed loop.** d_osc asked for a step of 2.5e-23 s at its first edge once the pump began to move vctrl within a step. The behavioural oscillator now integrates its phase on a capacitor and shapes a square wave from it, which has no breakpoints of its own.

**Results lost between analyses.** Vectors made with let in one plot were not visible once tran opened a new plot. The pump benches keep their results in the const plot.

**A failed measure read an older value.** ngspice keeps a failed .meas result, so each measured figure starts from a sentinel and is checked before use.
