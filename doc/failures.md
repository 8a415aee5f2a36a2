# Design failures

Each entry is a design or bench failure met while building the loop, with its cause and the fix that went in. The runs named are scratch or `signoff sim` runs of the named bench.

## Closing the loop

The loop was closed first with the transistor PFD, pump, buffers, filter and bias around the behavioural oscillator and divider, then with the transistor divider, then with the transistor array. The behavioural bench at tt (`make behavioural`, 1 us) gives these figures. The loop bench at tt gives the last row.

| Oscillator and divider | Start error | Largest error, last ten cycles | Static phase |
|---|---|---|---|
| both behavioural | 288.1 ps | 8.4 ps | 6.6 ps |
| behavioural oscillator, transistor divider | 280.6 ps | 18.6 ps | -15.3 ps |
| both on transistors | 280.1 ps | 24.0 ps | 18.5 ps |

No swap broke the loop once the benches ran. The failures below were met on the way, in the blocks and in the benches.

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

## Ring, spine and tap buffer

**Delay inverters at L = 0.30 were too slow.** The unstarved ring reached 485 MHz at tt, and a low-threshold pfet with tapered stages raised it only to about 790 MHz. The delay inverters are at L = 0.15 and the starving devices at L = 0.5, so the flicker noise now sits in the starving devices.

**The ring latched at enable with every pair equal.** A weak disable line, driving about 150 fF of switch gates, let the b chain run a whole lap before stage 0 could pull up. The enable and disable lines are buffered inside the ring.

**The V-to-I ran out of headroom.** It drained into the pstarve diode at 0.4 V, left saturation near 1.25 V, and band 0 stuck at 1215 MHz. It now drains into a low-threshold pfet diode near 1.05 V, which is copied into both starving lines.

**The V-to-I had a dead zone.** A plain-threshold nfet conducted only above about 0.6 V, which gave 557 MHz/V at 800 MHz at tt. A low-threshold nfet fixed the dead zone but only part of the gain, and the gain's spread over the corners is still open (listed as ring_gain).

**One ring could not drive the spine at 800 MHz.** With ring 0 alone the far taps swung only 0.3 to 1.0 V. Stage 0's starving devices are 2.5 times larger and the coupling gate doubled, and the one-ring baseline runs in band 7 at 0.45 V, where a single ring does swing the whole spine.

**Skew read at a0n failed under mismatch.** The four a0n nodes sat up to 19 ps apart behind the drop across each coupling gate, which gave 22.9 ps of skew in one tt sample. The tap buffer now reads the spine side of the coupling gate, where the four taps agreed within 1 ps. No uncoupled stage lies between the spine and a tap.

**The tap buffer's offset set the skew.** An input stage of 0.75 and 1.5 um at L = 0.15 put one tap 14.6 ps late, its threshold offset over a spine slope of about 7 mV/ps. The input stage is 2 and 6 um at L = 0.3, which brought the same sample to 4.4 ps.

**Range and overlap failed with the real bias cell.** With 15 uA of fixed current and 19 kOhm of degeneration, fmin at ff was 506 MHz, and at ss band 0 tuned by only 1.18 times, leaving a gap of 0.15% to band 1. The fixed current is 10 uA and the degeneration 22 kOhm.

**The ring bench read frequencies high at the slow end.** The starving lines take tens of ns to settle after enable, and cycles 2 to 4 from rest ran up to 7% fast at band 7 and 0.45 V. The bench measured after 40 ns. With the fast control path the lines settle within 15 ns, and the bench now settles 20 ns and averages up to eight tap cycles.

**The ring bench then reported dead points.** With the 40 ns settling, a window of 5.5 guessed periods was too short where the ring runs slower than the guess. At tt, -40 C and 1.89 V the ring oscillated at 670 MHz in band 0 at 0.45 V, yet the bench read it as dead. The window now allows twice the guessed period.

## Benches

**Timestep too small at clock edges.** ngspice stopped with a step of 1e-23 s where a source's breakpoint fell on an edge of the behavioural oscillator, and in the pump bench at a reference edge with a 20 ps step limit. The pump bench uses a 17 ps limit, and the replica driver's pulse starts at 5.137 ns, clear of the oscillator's grid.

**The XSPICE oscillator stopped the closed loop.** d_osc asked for a step of 2.5e-23 s at its first edge once the pump began to move vctrl within a step. The behavioural oscillator now integrates its phase on a capacitor and shapes a square wave from it, which has no breakpoints of its own.

**Results lost between analyses.** Vectors made with let in one plot were not visible once tran opened a new plot. The pump benches keep their results in the const plot.

**A failed measure read an older value.** ngspice keeps a failed .meas result, so each measured figure starts from a sentinel and is checked before use.

**The loop bench found no clkbuf_16.** A command bench gets only the project's cells in its netlist, so the lane loads were unknown subcircuits. The loop bench includes the kit's standard-cell netlist itself.

**The preset search lost its variables.** The search's let vectors were made in the plot of the last analysis and vanished with the next one. The search declares them in the const plot, as the pump benches do.

**The preset search skipped slow bands.** It counted ten cycles in a 16 ns window, which no band below 625 MHz could give, and read those bands as dead. It counts five cycles and stops at the first band below the target.

## Second loop: ring

**The starved core compressed its gain toward the top of its range.** With the drawn cell's wire loads the first core topped out near 1.1 GHz at ss even with its starving devices fully on, and a fit of 1/f = a/I + 1/F put its speed limit at 1.27 GHz at ss, 1.67 GHz at tt and 2.3 GHz at ff. The gain then falls as (1 - f/F) squared, so at ss and 800 MHz it was a seventh of its linear value. Stages 1 to 3 are three times larger and stage 0 one and a half times, which raised band 0 at 1.25 V at ss to 972 MHz. The compression is reduced, not solved.

**Capacitor bands with V-to-I legs switched in proportion spread the gain 4.5 to 1.** This was the first route tried for a flat gain. With the speed limit above, the gain at ss and 800 MHz was 0.14 of its linear value against 0.61 at ff and 500 MHz, before the resistor corners. Bands set by fixed current with a constant V-to-I gave about 3 to 4 to 1. The ring now sets its band by switched resistor legs of the V-to-I, so every band tunes by the same ratio (see the datasheet).

**V-to-I dead at the bottom of the window at ss and -40 C.** The low-threshold nfet needed 0.50 V at 1 uA. A native nfet follower replaced it, with a slope near 0.78 that stays within 5% over 0.48 to 1.28 V at every corner.

**Follower out of headroom under a pfet diode.** The diode sat 0.75 to 0.8 V below a 1.71 V supply. A sparse low-threshold pfet now shifts the reference gate, so the follower's drain sits 0.15 to 0.6 V below vdd.

**Reference copy 1.4 to 2 times its reference.** At L = 0.5 the different drain voltages of the reference and its copy gave that error through drain-induced barrier lowering. Both are now 1 um long, which gives 1.03 to 1.12.

**The control path lagged vctrl by 25 to 70 ns.** A vctrl step reached the ring frequency only as fast as one-finger diodes of a few uA could charge the starving lines' 6 pF of gates, a pole near 5 MHz beside the loop's bandwidth. The transistor phase step rang at about 5 MHz where the model did not (49.7% mismatch at tt). The line diodes now run at 16 and 20 times the reference, fed side by side from a small diode node, and the lag is 3.0 to 3.8 ns at tt, ss and ff. The model carries the measured lag as control_tau_ns.

**Model bin mismatch in the line sinks.** A w = 2 reference finger mirrored into one w = 32 sink fell in another model bin and put the line currents up to 1.42 times too high at ss. The sinks are units of the reference finger.

**Band switch read as the old band.** A band step now changes the current on the starving lines, and a ring stepped while running drifted for tens of ns. Every search and tuning point starts from the operating point.

**Spurious fast mode at ff, 125 C and 1.71 V.** In band 7 at 0.45 V the ring runs at 834.7 MHz where 0.65 V gives 501.9 MHz, with monotonic DC currents, so the ring starts in a fast mode at its lowest current. The ring bench fails at that crossing. Not fixed yet, and listed in signoff/pending.

## Second loop: benches

**The settling run took about 17 minutes for 3 us.** Every edge of the 800 MHz behavioural oscillator set the time step. The settling run now shapes fb from the oscillator's phase divided by N (benches/behavioural/feedback.spice), with a 100 ps step limit, and 3 us take about 2.5 CPU-minutes.

**The phase measurement failed during acquisition.** With the preset band 7.5% fast, the phase error passed half a period. The start error is read from the 25 ns after release, and the lock figures from the last 400 ns.

**vctrl fell 0.24 V in the 8 ns after release.** fb's first edge came before any reference edge, so the PFD held dn from the start. hold now falls at 1 ns, before either clock's first edge, and fb starts low.

**A secant on vctrl from a saved state did not converge.** The ring kept moving for about 100 ns after each step. The lock-point runs start from rest, and the reference takes the array's own rate.

**The drift check tripped on a 1.06 ps wander and doubled the run.** The limit on the static phase's movement over the last twenty cycles is 2 ps.

**The correction check misread a ringing loop.** vctrl had swung back by the tenth cycle. The check takes vctrl's largest move within the ten cycles and asks that the error moved toward zero.

**Array runs spent 86 s in subcircuit expansion,** mostly the 32 clkbuf_16 of the lane loads. Each tap now carries one real clkbuf_16 and the other inputs as capacitance, as the loop bench's load does.

**The pump's closed loop at a 100 ps step** gave cycle-to-cycle kicks of 0.2 mV that flipped sign every few cycles. It runs at a 17 ps step.

**Any .if in a deck** makes ngspice evaluate the kit's parameters before they are defined. The pump bench held its search ring disabled instead of removing it, until the bench split its ring and loop into separate decks.

**The detuned skew run failed at ff.** The last time point of a run rounds just below its stop time, and the check allows one step.

**preset_error could not fail.** With hold high vctrl hangs on vpreset through closed gates, so the distance read 0.0003 to 0.0006 mV whatever the bias did. The bench judges vctrl against its designed 0.473 vdd and prints the bias current.

**Ring noise with one node held at mid-rail.** In the .noise run the rest of the ring amplified every stage's noise into the held node, 3.8 nA/rtHz at 1 MHz. The node's inverter input is held at the rail of its edge too.

**Kick run at default tolerance.** The kicked and reference rings drifted apart by tenths of a ps between kicks, which moved the 100 kHz ring noise by 4 dB. That run uses reltol 1e-4.

**Coupling window too short.** The 4 to 12 ns window held six edges at 4% detune. It starts at 2.5 ns.

## Second loop: logic and model

**The reset test never reset.** rst_n declared at 0 gave no falling edge, so every flop stayed unknown. The test drives rst_n from x to 0.

**A slipping loop locked once and never failed.** Under "lock has not come" a loop slipping once in 400 cycles qualified for lock briefly and cal_fail was never set. cal_fail is judged at the deadline, 8 us after release.

**Slipping loop held lock past the deadline.** Samples of up and dn at the falling reference edge counted a phase error within about 4.8 ns as clean, so a ring slipping once in 10,000 cycles held lock through the deadline and cal_fail never came. up is now captured a delay after the reference edge, and a lock lost after the deadline and not regained within 800 cycles sets cal_fail.

**A leading fb read clean.** With up and dn both captured at reference_delayed, dn from a leading fb had already been reset, so a ring too fast slipping once in 1,000 cycles raised lock four times for up to 4.57 us in the logic bench. dn is now captured a delay after fb through a second delay cell, and both signs resolve alike.

**The lock detector's delay sampled inside the PFD's pulse.** The first delay cell was sized to the reset pulse alone and gave 380, 461 and 314 ps at tt, ss and ff. up and dn fall only 458, 585 and 359 ps after the reference, because the PFD's latency of about 270 ps at tt comes before the pulse, so every sample fell 45 to 123 ps inside it. The cell's resistor went from 40 to 100 um, which puts the sampling edge 295 to 346 ps after up and dn clear. The cell's bench prints that window, and a row holds it. The first cut also sent both edges of the delay node through the resistor, which gave a falling delay of 1.1 to 1.4 ns. The node now recharges through the input pfet directly, which also makes the rising delay independent of the reference duty.

**Register writes lost after reset.** The logic leaves reset through two flops, so writes in the first two cycles after rst_n rises were dropped. The model and the logic bench write from the fourth cycle.

**Band-rule tolerance too tight.** On a near tie the two window counts were each five from the target, and either band is a right answer. The bench accepts two counts of a tie either way.

**A signoff sim run empties its folder.** The first tuning table was lost to the next corner's run. `make tables` copies each table before the next run.

## Gain calibration

**The bandwidth followed the ring's gain.** With icp = 3 N the bandwidth ran from 1.39 to 3.66 MHz over N and the corners, since the ring's gain grows with frequency and with the process. The logic now counts the chosen band at two preset levels and scales the pump code by the measured gain.

**The upper preset level crawled at ss and -40 C.** The filter's standard preset pfets barely conduct near 1 V at 1.71 V and -40 C, so vctrl was still 101 mV short 640 ns after preset_high rose and took 5.49 us to settle. The two preset pfets are now low-threshold devices of 0.35 um, and vctrl settles within 4 mV in 123 ns there.

**The lower preset level rang for 300 ns.** With the preset buffer on the pump's bias line of 10 uA, vctrl slewed down to 0.363 vdd at the buffer's 80 uA sink into the filter's 30 pF, undershot by 70 to 100 mV and rang, since near 0.36 vdd only the buffer's pmos input pair conducts. 320 ns after preset_low rose it lay 5.6, 9.9, 8.3, 4.1 and 1.1 mV from 0.363 vdd at tt, tt and -40 C, ss, ss and -40 C and ff, against 4 mV (`signoff sim signoff/nepsync.toml preset` on the lower tap alone, uncommitted on commit eebca62). One or two RC sections between the taps and the buffer did not mend it. The string's taps have about 95 kOhm of their own, and an RC slow enough to keep the buffer from slewing at ff did not settle within 4 mV in 320 ns at ss. The preset buffer now has a bias line of its own at 20 uA, which doubles each of its currents, and vctrl settles within 4 mV of the lower level in 160 to 238 ns. The bias cell and the preset buffer draw 287 uA at tt against 160 uA before, from an operating point of the two cells alone. At ff with the passives high vctrl had returned from the upper level only to 20.45 mV above vpreset 320 ns after the edge (preset bench at that crossing, commit 0c1ea11), and with the buffer's own line it returns to within 0.004 mV, and the lower level and its return lie within 1.62 and 0.16 mV. At ss with the passives low every level lies within 2.81 mV (`signoff sim benches/sweeps/sweeps.toml preset` at both crossings, commit adb8a75).

**The bandwidth fell below 1.5 MHz with the count on the lock point's side.** Counted on the lock point's side, the steeper gain below vpreset lowers the codes, and the pump gain of 2, set when the count read the flatter ring above vpreset, left the least bandwidth at 1.34, 1.24 and 1.66 MHz at tt, ss and ff, with margins of 62.0, 61.1 and 60.15 degrees and cold starts of 17.95, 18.33 and 17.18 us (model bench by `signoff sim` at each corner, commit 0595fd0). Where the lock point lies within 30 mV of vpreset, at tt for N = 5 and 8 and at ss for N = 8, the search's count can fall on either side of the target, and the lower level reads 1.15 to 1.32 times the gain at the lock point while the upper one at ss for N = 8 reads 0.69 times. Two studies on the same parameter files did not land, each `nepmodel figures` built from a copy of the logic of commit 0595fd0 with one parameter changed. With K_DEFAULT of 3 the bandwidth spans 2.01 to 2.89, 1.84 to 3.38 and 2.32 to 2.79 MHz at tt, ss and ff, and the margin falls to 54.23 degrees at ss for N = 8, where the upper side's difference of 12 counts gives code 50. With K_DEFAULT of 2 and GAIN_SCALE of 250 it spans 1.68 to 2.51, 1.57 to 2.88 and 1.99 to 2.40 MHz with margins of at least 61.80, 57.64 and 61.22 degrees and cold starts of 17.83, 18.14 and 17.16 us. At ss and -40 C for N = 8 the lock point at 1.054 V lies beyond the upper level in band 0, where the ring flattens, so the count reads 449 and 465 against 335 MHz/V and the bandwidth stays at 1.19 MHz as before, with a margin of 64.4 degrees (`signoff sim signoff/nepsync.toml model --corner ss --at temp=-40`, commit adb8a75). There K_DEFAULT of 3 gives 1.73 MHz and GAIN_SCALE of 250 gives 1.497 MHz. The pump gain was left at 2 until the forced control path's tables were in. On that ring the codes at k = 2 put the least bandwidth at 1.33, 1.52 and 1.40 MHz at tt, ss and ff (model bench by `signoff sim` on a netlist of the drawn core with the new control path, before its own drawing), so the pump gain at reset is 3 again, and the drawn cell gives 2.22, 2.74 and 2.05 MHz with margins of at least 65 degrees (model bench by `signoff sim` at each corner, commit c4f73e1).

**The counted gain misses the lock point's gain by up to 27%.** Counted on the lock point's side of vpreset, the gain is 0.73 to 1.25 times the gain at the lock point over N = 5 to 8 at tt, ss, ff and the two crossings (model bench by `signoff sim`, commit c4f73e1, Datasheet, section Loop gain), against 20% each way. The cause is the curved tuning (section Control path, note The tuning stays curved). Where the lock point lies below the lower level at ss, or just above vpreset while the count took the lower side, the ring bends between the level and the lock point. No fix is drawn. The pump gain of 3 keeps the bandwidth at 2.00 to 3.39 MHz and the margin at 65.2 degrees at least, the logic bench lists the six table cases that miss, and the miss stands in `signoff/pending` as gain_count_agreement.

**A slipping loop qualified for lock once.** Pinned at 798 MHz for N = 8 after release, the loop's first clean run lasted up to a whole slip period of 400 samples, which 256 clean samples let through for 1.39 us. Lock now needs 512 clean samples, longer than any run of a loop that slips once in 500 cycles.

**Pinned from reset, the slipping ring never reached the lock detector.** A pinned ring has no gain, so the calibration failed first. The case pins the ring at the release.

**The routed block missed fb's period with the count on the lock point's side.** The first cut of the logic held the count at vpreset of the band override in a register of its own, 218 flops in all, and the routed block missed its setup by 0.04 ns at the slow corner from reg_addr to reg_rdata and by 0.01 ns in the fb counter (`bash flow/run.sh` on commit 0595fd0). Neither path had changed, but the block's placement had, and the flow of commit ea55333 had met them with 0.033 ns. With one register for the first count on either path the counter missed by 0.05 ns (the same command, uncommitted). The counter's saturation, a comparison of all ten bits ahead of its carry, now sits in a flop set on the edge that brings it to 1023, and the block meets setup with 0.032 ns and hold with 0.059 ns (`signoff sim signoff/nepsync.toml flow`, commit 3188bc2). An Icarus run with fb at 500 MHz read 1023 at both gain counts with the old counter and the new one.

## Run time

**The free run read the frequency 1.1 MHz low.** A tap edge that fell 9 ps after the measurement's start was placed 13 ps early by ngspice's `meas ... from=`, and the step run then started off frequency and its comparison failed. The run skips the first edge and averages rises 2 to 10.

**The settling run failed under KLU** with "timestep too small" at 1.3 us on one tuning table. That deck keeps the default solver. KLU is 1.87 times faster on the whole PLL and 16 to 20% slower on decks of one or two rings, so only the free, step and pump decks use it.

**The ring noise estimate depends on the kicks.** At ff the ring noise at 100 kHz read -50.1 dBc/Hz with 20 kicks a node from 60 ns, -51.4 from 30 ns and -48.1 with 10 kicks from 30 ns. The bench keeps 20 kicks a node.

**The step comparison lost its peak at the calibrated code.** At code 19 in place of 24 the phase error peaks 18 to 24 cycles after the step, beyond the 25-cycle window, so the comparison found no overshoot. The window is 35 cycles.

**Band 7 at 0.45 V creeps at ss.** From rest it climbs from 313 MHz to about 451 MHz over 60 ns, above its own 0.65 V point of 396 MHz, so a point read at 20 or 40 ns does not hold the settled value. range_low takes the band's least frequency over the window, 396 MHz at 0.65 V, so the row does not move, and the creep stands with the ring's other start-up modes.

**Array operating points cost most of a count at ff.** Direct Newton steps failed at every count, and at ff the adaptive gmin stepping failed too before true gmin or source stepping, about 3,000 iterations a count. The array deck then ran noopiter with ten fixed gmin steps, which found the point in about 80 iterations at tt and ss but failed at every count at ff.

**Array counts at ff ran from a fallback's operating point.** After the ten fixed gmin steps failed, ngspice fell back to source stepping or to its transient operating point, at 4 to 10 s a count. A disabled ring leaves the bottom plates behind its open band switches and the inner nodes of its gated stage 0 drivers to leakage alone, femtoamps at ff and -40 C. The transient fallback left them where the supply ramp had coupled them, plates at up to 1.9 V and one driver's inner node at 2.12 V, above the 1.89 V supply, where the DC point holds both near 0 V. A count from there ran fast, 797.70 MHz against 795.65 MHz in band 2 at 0.73042 V in the nominal run. Adaptive gmin steps of at most a factor of 2 find the DC point directly at every count, where the default factor of 10 failed at seven of ten counts in one ff sample and at one count in another. At ff the nominal lock point moved from 0.733862 V in five counts to 0.737565 V in six and each sample's by 2.3 to 3.7 mV in the same band, and the bench took 351 CPU seconds against 890. The figures at tt and ss stayed the same but for 0.2 fs of skew in one sample (array bench by `signoff sim` at tt, ss and ff with eight samples, on commit b9b8624 and with the new setting).

**Secant steps near the ss lock point misread the slope.** Counts scatter by about 0.3 MHz, so a chord of 4 mV read 116 MHz/V against about 220 and cost a step. The slope now comes from the latest point at least 20 mV away.

**Skew stopped on an edge at the end of the record.** In one tt mismatch sample the last tap0 edge fell 7 ps before the run's end, and tap1's edge after it was cut off, so the measurement found no partner and the sample gave no figure. A lead edge within a quarter period of the end that lacks a partner on any tap is now left out, and the cycles end before it.

**cal_fail came late once the gain calibration was added.** The calibration lengthened the start by about 6.6 us, so a loop released and never locked reached cal_fail 20.75 us after reset, past the 20 us in which a user waits for lock. The preset wait is now 120 reference cycles, since vctrl reaches vpreset within 250 ns at every corner, and the wait after each change of the preset level is 32 cycles, since vctrl settles within 4 mV of each level in 260 ns. The longest path to cal_fail now ends at 19.33 us.

**The step run's figures moved with longer steps.** On the step deck and state of the tt loop bench from the clean-clone CI run of commit 76a194e, steps of up to 100 and 50 ps in place of 20 ps cut the run from 365 to 219 and 214 CPU seconds, with 10,020 and 10,656 time points against 19,618, since the ring edges then set most steps. The rings no longer ran at the rate that the free run had found with 20 ps steps, so the run did not start in lock. The mean PFD error over the four cycles before the step went from 14.0 to 100.5 and 75.4 ps, its spread from 4.2 to 99.8 and 82.6 ps, and the step comparison from 9.4 to 27.6 and 40.3%, while the power moved by 0.2%. The free and step runs keep 20 ps steps.

**The settling run spent its 20 ps steps on the approach to lock.** It held 20 ps steps from the release of hold, so at ss 5.26 us cost 456 CPU seconds in the CI run of commit 76a194e. The run now comes in two decks. The approach runs 3 us from the release with steps of up to 100 ps, which cost 97 to 102 CPU seconds at tt and ss, and keeps every node over its last 16 ns. The bench takes the state 4 ns before its last fb edge, and the settling run goes on from there with 20 ps steps and its reference edges where the approach's would have come, judges its own settling once it holds 200 cycles and stops once settled. The PFD error at the first edges after the release comes from 26 ns of the approach deck run again with 20 ps steps. In `signoff sim` at tt the approach and the 20 ps run took 97 and 191 CPU seconds against 341 for the old run, and the 20 ps run settled at its first check after 2.01 us. The lock error went from 12.08 to 12.09 ps, the settling run's static phase from 12.05 to 12.08 ps, the dither from 0.10 to 0.02 ps, and the start error (280.90 ps), vlock (0.829303 V), the free run's 799.633 MHz and the power (22.846 mW) did not move. At ss they took 102 and 208 CPU seconds against 456, with 2.26 us at 20 ps. The lock error went from 0.21 to 0.22 ps, the static phase from 0.14 to 0.17 ps and the dither from 0.25 to 0.17 ps, and vlock (1.21163 V) and the free run's 800.886 MHz did not move. The 20 ps run needs 200 cycles for its two 100-cycle means, about 190 CPU seconds at every corner, so the cut is largest where the loop settles late.

**Most of a whole-PLL step went into the lane loads.** Each tap's load holds the kit's clkbuf_16, whose 40 fingers are 40 kit devices, so the four loads were 160 of the step deck's transistors and 720 of its 5,237 equations. The loads now write the cell as its four kinds of finger, each joined with m (joined_tap_load in `benches/loop/loads.spice`), in the free, step, model and pump decks. On the tt step deck and state of one `signoff sim` run, run twice alongside one other simulation, the run went from 303 to 208 CPU seconds and its device evaluation from 226 to 148 seconds, with the same 19,615 time points to within two. The power (22.846 mW) and every block's power agreed to five digits, the mean PFD error before the step went from 13.990 to 13.988 ps, the count stayed at 8, the error ten cycles after the step went from 0.83 to 0.01 ps of a 210 ps start, and the step comparison from 9.43 to 9.18%. In `signoff sim` at tt the model bench's tuning runs took 11 to 12 CPU seconds against 18 to 20 in the CI run of commit 76a194e, its kicked ring 52 against 73, and the bandwidth went from 2.4865 to 2.4864 MHz at its least, the jitter estimate from 11.453 to 11.433 ps and the ring's figure of merit from -134.00 to -134.02 dBc/Hz, with the margin (66.5 degrees) and the cold start (17.09 us) unchanged. The pump bench took 92 against 121 CPU seconds, with Kv from 545.29 to 545.28 MHz/V, the spur from -81.3306 to -81.3308 dBc and the same code. The array deck carries the joined loads too. Under mismatch they draw fewer numbers, which moves the draws of every device after them, so they stand after the rings, spine, bias and tap buffers, and only the loads and the divider's input inverter draw anew. In `signoff sim` at tt with one run at a time the array bench went from 171 to 125 CPU seconds for its nine runs. Without mismatch the skew stayed at 0.0635 ps and the one-ring baseline went from 25.50 to 25.56 ps. The eight samples moved by at most 0.10 ps, the worst from 7.94 to 7.99 ps, and vctrl by at most 0.4 mV, which shows that the rings kept their draws.

## Ring layout

The failures below were met while drawing the ring cell in Magic (doc/layout.md). The delays are those of one stage 1 driver driving a copy of itself at tt with band 0's starving levels at 1.25 V, against 38.7 ps for the schematic driver.

**The first drawn stage was twice as slow as its schematic.** The inverter sat in the middle of the cell, and in and out ran down 13 um of metal 3 side by side to the channel, which put 5 to 6 fF on each and 1.8 fF between them; the stage took 80.5 ps. The inverter now sits at the channel edge and in and out leave on stubs of about 1 um, which gave 55.6 ps.

**Metal 1 over the inverter's contact columns coupled out to top.** The kit draws metal 1 over every source and drain column, 0.25 um from its neighbour, which put 1.3 fF from out to top. The L = 0.15 rows keep their columns on li, with metal 1 only at straps and drain links, and the input's li bar covers one row of poly contacts instead of two. Out and in now carry 2.1 fF each, and the stage takes 51.5 ps.

**The single-finger keepers' inputs were open.** The kit alternates poly contacts only where a row has several fingers; a lone finger gets its contact on the side asked, and the push row asked for the side away from the poly sheet, so the li bar met no contact. The push row asks for the sheet's side.

**Complementary nodes ran on neighbouring tracks.** With the tracks in node order, a3n beside b3n coupled 5.5 fF between nodes that swing against each other. The tracks go in order of phase, 45 degrees apart, at a 1 um pitch. With the fixes above, the extracted rows with the schematic's references went from 718 to 767 MHz at ss in band 0 at 1.25 V.

**The balance MIM was too close to the next cell's metal 3.** A MIM needs 1.34 um to unrelated metal 3, and the riser of the keeper beside it was 1 um away. The coupling and balance slot is 10.5 um wide and the MIM stands 1.5 um from its edge.

**Two pfets in one row left a notch of well between them.** The kit draws each pfet's well 0.5 um past its diffusion, over its poly contacts, and the row's own well stopped at 0.18 um, which left a gap narrower than the well spacing. The row's well covers the contact rows.

**The planted layout fault was not caught.** Magic loads a cell by name from the working folder, so each run read the .mag files of the run before and drew over them, and the patched script still gave a layout with the via. The script creates every cell afresh in memory and `make layout` clears build/layout first.

**The extracted ring missed the top of its range at ss.** Band 0 at 1.25 V reached 767.1 MHz at ss against 800 MHz, since the ring nodes carry 14 to 28 fF of wiring against the schematic's estimate of 6 to 14 fF. The V-to-I's resistor units went from 32.3 to 28 um, which gave 805.6 MHz. That clears the row by 0.7% only, and the ring's next revision must shorten the node wiring.

**The ring bench counted an edge that its measure could not see.** On the extracted ring at ss, band 3 at 0.45 V oscillated at 423 MHz but was reported dead. The bench counted rising edges whose later sample was past 20 ns, so an edge straddling 20 ns was counted, and the measure from 20 ns then asked for one rise more than the record held. An edge now counts only where the sample before it is past 20 ns, in the ring bench and the ring's range bench.

**The extracted ring simulated far slower.** Magic extracts each 4 um starving finger as its own transistor, 1308 against the schematic's 100, and a ring bench run at ss had reached only its sixth band of eight after about ten minutes. The fingers that share every node and size are joined into one device with m (layout/merge_fingers.py), and the whole run takes 92 s.

**The ring's noise came from its starving references.** A per-device .noise of the model bench's stage-noise decks at the tt lock point put 91% of the ring noise at 100 kHz and 83% at 1 MHz in the starving references, chiefly the flicker noise of the single nreference diode unit (38% and 47%) and of the four bridge sink units (36% and 23%), both 2 by 0.25 um and mirrored up to twentyfold into the lines. Three sizings were tried on the schematic ring before the drawing, each with the model bench at tt, ss and ff. Source resistors of 6 kOhm under the three unit devices gave 7.39, 6.85 and 9.03 ps, with the control lag at ss 4.21 ns. Two diode units fed by a copy of twice the reference, 8 kOhm, units 3 um wide and a reference pair 0.75 um long gave 6.48, 5.86 and 8.00 ps. With the reference narrowed to 3.75 um, the copy at 8.25 um and 9 kOhm units it gave 6.02, 5.73 and 7.80 ps, a lag of at most 3.86 ns, bandwidth 2.33 to 2.79 MHz and margin at least 65.4 degrees, with the ring's current at 800 MHz unchanged. That sizing is not in the drawn ring yet, and the jitter row stands in `signoff/pending` with the drawn ring's figures.

**The layout fault's build failed instead of being caught.** `make layout` first also ran the extraction, whose LVS match refused the patched drawing, so signoff saw a failed build and no catch. The extraction and the finger joining moved to their own target, `make extracted`, and the fault builds with `make layout` alone, so LVS catches it.

**The extracted ring leaves the loop short of range and over its power.** With band 0 reaching 805.6 MHz at ss, the loop locks at 1.21 V, where the gain is 237 MHz/V; the settling run there still moved 7.0 ps over its last ten cycles of 12 us, one mismatch sample found no band at 800 MHz, and at ss and -40 C no band reaches it. The drawn wiring also raised the power at tt from 19.30 to 22.80 mW. The cause is the ring nodes' wiring, about twice the estimate. The fix is open: the next drawing must shorten the node wiring, and the rows stand in `signoff/pending` with their figures.

**Band 7 of the extracted ring does not start when hot and fast.** At ff, 125 C and 1.71 V band 7 gives no oscillation at 0.45 and 0.65 V, where its current is least. Band 6 still covers 500 MHz there, so the row holds; the cause is not yet found, and the case stands in `signoff/pending`.

**The jitter estimate ran low.** The model bench measured the ring's noise at 100 kHz and 1 MHz only, and the model carried their slope, -23.2 dB a decade at tt, out to 50 MHz, where the ring's noise is white and falls at 20 dB a decade. It also scaled the ring's noise at the lower N by 20 log(f / 800 MHz), which holds for a band that changes the load, while the ring's bands change its current. The bench now gives the ring's noise at 100 kHz, 1, 10 and 50 MHz from the same .noise runs, read log-log between their decades, and the ring's own power at each tuning point and at the lock point. The model joins the offsets log-log, falls at 20 dB a decade past 50 MHz and moves the noise to each lock point at the ring's figure of merit. In `signoff sim signoff/nepsync.toml model` at tt, ss and ff the jitter rose from the sign-off run's 8.07, 7.10 and 9.63 ps to 11.45, 8.79 and 14.04 ps, and the worst N is 5 at every corner, where the ring runs at 3.0, 2.8 and 3.3 mW against about 5 mW at 800 MHz. The ring's figure of merit at 1 MHz is -134.0, -136.8 and -131.4 dBc/Hz. The jitter row stands in `signoff/pending`.

**The model bench cost 290 CPU seconds a corner at tt.** It ran each of 40 tuning points for 35 ns at 20 ps steps, however slow the band, ran the kicked ring from 30 ns, gave the bias gain a run of its own, ran the array at three detunes for a skew estimate that no row reads, and ran the lag for 80 ns. The runs now are those in the table of the loop model notes, 168 and 183 CPU seconds in two runs at tt. Four kicked rings side by side, one for each stage node, were tried first. With the bias-gain ring beside them they cost 117 CPU seconds against 74 for one ring kicked at each node in turn, at twenty kicks a node in both, since the larger circuit took more time a step than its size. At tt the cuts moved the tuning points by at most 0.10%, the ring's noise by under 0.1 dB at every offset (sixteen kicks from 15 ns against twenty from 30 ns, while twenty kicks from 15 ns read 2.1 dB higher at 100 kHz and 0.8 dB at 1 MHz, which is the scatter of the estimate there), and the control lag from 3.33 to 3.43 ns, fitted to 23 cycles after the step in place of 39. The bandwidth went from 2.485 to 2.487 MHz at its least and from 2.737 to 2.736 MHz at its most, the margin from 66.60 to 66.50 degrees, and the cold start stayed at 16.54 us.

**The spur was judged on a code the logic never sets.** The pump bench computed its pump code from the search's straight-line gain at the lock point, 46 at ss where the logic's calibration chooses about 30, since at ss the lock point lies above both count levels. The bench now runs the logic's start-up in the model on the ring's settled tuning at the two levels and uses its code.

**The settling run dithered from the simulator's step, not from the loop.** At ss the settling run's PFD error jumped by up to 20 ps from one cycle to the next, which no vctrl movement could cause, and at tt it sat 15 ps off after a jump near 2 us. The fb period itself moved by up to 22 ps between cycles while the behavioural phase followed the integral of its frequency to 1e-5 cycles, and the mean of vctrl over each cycle moved by 1 to 3 mV, so each pump pulse left a different charge. Runs of 4 us at ss from the same start settled the question: steps of up to 200 ps dithered by about 30 ps peak to peak, 20 ps steps forced only over 800 ps after each reference edge still did, trtol = 1 cut it to about 4 ps, Gear integration left it, 100 ps steps dithered by 1 to 3 ps but sat 7 ps off, 50 ps steps jumped between two offsets, and 20 ps and 10 ps steps agreed within 0.1 ps with no dither. The settling run now holds its steps to 20 ps, as the transistor runs do, and judges settling on 100-cycle means instead of ten cycles, so it stops itself once settled: at 3.76 us at tt and 5.01 us at ss in the loop bench by `signoff sim`, with a dither of 0.10 and 0.31 ps.

**The whole PLL found no operating point at ff.** Once each block had its own supply pin, the free run at ff failed in adaptive gmin stepping, true gmin stepping and source stepping, and the ring did not start. The same deck without the lock detector's delays failed alike. Ten fixed gmin steps, as the array deck then used, gave 799.76 MHz in a run at ff but stopped the rings at ss and, in the next sign-off run, at ff, while the default settings ran at ss on the same deck. The operating point is found or missed by control voltages 10 uV apart. The loop bench now runs a free or step deck again with the next of four settings only where ngspice reports failed stepping, and prints each setting it tried. In the sign-off run of commit 32ea6b3 the free run at ff needed the fourth, gminsteps=20 with srcsteps=20, and tt and ss the first.

## Control logic flow

The control logic was taken through OpenROAD-flow-scripts on sky130hd (`bash flow/run.sh`, work folder `build/flow`). The first run routed clean and ended with a worst setup slack of -0.53 ns at the slow corner (`6_finish.rpt`). The first, third and fourth misses below were found by timing that run's `6_final.odb` with its SPEF at both corners in an OpenROAD session of our own, and the second in the repair log of the global routing step of a later run. Each was mended at its cause.

**Lock window lost to the port buffer and to the delay cell's spread.** up missed its capture at reference_delayed by 0.53 ns. The flow had put a buf_6 of 0.18 ns on the port, the clock's jitter margin took 0.10 ns, and the input delay was stated against reference_delayed, so the launch took the cell's late delay of 931 ps and the capture its early 654 ps, 277 ps that a real edge never sees. up and reference_delayed follow the same reference edge, so they share its jitter, and the delayed clocks now carry no margin for it. The window of 295 ps leaves only 25 ps beyond the slow library's 0.27 ns setup, so the ports are no longer buffered (DONT_BUFFER_PORTS) and up and dn are stated against a virtual clock at the edge that enters the delay cell, where the launch and the capture count from the same edge. The capture then met by 31 ps at clock tree synthesis.

**Lock window lost again between steps.** A first mend stated the input delay with -source_latency_included. The capture met by 31 ps after clock tree synthesis, but the SDC that OpenROAD writes between steps (`4_cts.sdc`) lost the option, and the next step's repair saw -0.89 ns. The virtual clock above replaced it.

**fb counter too slow for fb.** The count of fb missed by 0.33 ns at 250 MHz at the slow corner. The platform maps adders onto the kit's half adders, and the counter's increment became a ripple of six ha_4 cells. With no adder map, as the flow's own gcd example does, Yosys and ABC build it from gates, and the fb domain met.

**Reset counted against the crossing bound.** rst_n carried an input delay of 4 ns on clk, and the bound of 4 ns on paths from clk to fb then left nothing for its wire into the fb counter, a miss of 40 ps at the fast corner. rst_n is asynchronous to both clocks, so it now has no input delay and a bound of its own on the wire.

**Flow over its CPU aim.** The first clean flow took 7.6 CPU-minutes against an aim of 5, about half of it in pin access, which the global and the detailed router each run for every cell type and placement pattern. Mapping for area left 62 cell types where mapping for speed left 103, and the flow took 6.0 CPU-minutes with timing still met. The aim is still missed by a fifth.

## Second ring

### The first ring, as drawn

The first drawn ring (commit 32ea6b3) was a pseudo-differential four-stage ring of starved drivers with cross-coupled keepers, banded by switched resistor legs of its V-to-I. Its stages were three, five and eight inverter fingers of 1 and 2.5 um at L = 0.15, with heavily starved devices of 4 um fingers at L = 0.5 (nine nfet and fifteen pfet fingers for every three inverter fingers), and stage 0 was ten fingers with starving devices of 300 and 500 um. A native follower drove a shifted low-threshold pfet reference, copied once into a small nfet diode of 2 by 0.25 um, and that diode was mirrored 20 times onto the pstarve line and 16 times onto the nstarve line through a bridge. In the sign-off run of 32ea6b3 the extracted ring reached 805.6 MHz in band 0 at 1.25 V at ss and 765.6 MHz at ss, -40 C and 1.71 V, took 4.99 mW a ring at 800 MHz at tt, and had a figure of merit of -134.0, -136.8 and -131.4 dBc/Hz at 1 MHz at tt, ss and ff. It was replaced because the drawn nodes carried about twice their estimated wiring, so it missed the range at ss and -40 C, its four rings took about 20 mW, and 91% of its noise came from the small reference diode and the bridge sinks mirrored up to twentyfold.

### Failures of the second ring

**Open band units dragged the node.** With a switch open, its plate follows the node through the MIM, and the switch conducts in reverse once the plate falls below ground, so the plate swung from -0.46 to 1.2 V in band 0. With units of 3 by 3 um, band 0 ran 641 MHz at tt against 785 MHz with the band cells removed. The units are kept small enough that the open units cost band 0 a few percent.

**The first core was too slow for its loads.** Stages of three fingers with one starving nfet finger of 4 um and two pfet fingers per inverter finger, fed from lines of about 88 uA through four nstarve line units, gave 265 MHz in band 0 at 1.25 V at tt. Three 2 um starving nfet and six pfet units per inverter finger and one nstarve unit gave 641 MHz, and 679 MHz (567 MHz at ss) with 2 by 2 um capacitor units, the netlist of 8401c97. A stage 1 node carried about 80 fF against a peak starving current of 266 uA. The stages now have five fingers (seven in stage 3, twelve in stage 0), one-finger keepers and a pstarve line of one unit, so the lines sit far from threshold at the top of the window. Band 0 at 1.25 V at ss went from 567 to 810, 881, 1013 and 1067 MHz over those steps (probe runs p4_ss, v4_ss, v5_ss, v10_ss and v11_ss).

**Lines far from threshold at every control voltage.** With one nstarve and two pstarve line units the ring reached 1064 MHz at ss, but each band tuned by only 1.18 there, and band 7 at 0.45 V ran 511, 634 and 820 MHz at ss, tt and ff (runs b1). With 3 by 3 um units bands 0 and 1 no longer overlapped at ss, band 1 ending at 881 MHz below band 0's 897 MHz (c2). The nstarve line has two units, so that the bottom of the window is starved while the top is not, and the bands then tune by 1.4 to 1.9.

**Too many line units starved the top.** Three nstarve and six pstarve units put band 0 at 1.25 V at ss to 720 MHz (d1), two and four to 890 MHz (d2). The pstarve line sets little of the tuning, so it has one unit.

**Band 7 at ff, 125 C and 1.71 V ran above 450 MHz.** With 3 by 3 um units and a V-to-I of 19.5 kOhm, band 7 at 0.45 V gave about 470 MHz there (h1), while 26 kOhm put band 0 at ss and -40 C at only 890 MHz (g1). The units are 3.5 by 3.5 um with 19.5 kOhm, which gives 392 MHz there and 982 MHz at ss and -40 C (h2).

**The drawn wiring is larger than the estimate.** The first drawing of this ring (8401c97, on the layout branch) carried 22 to 35 fF on the ring nodes against 20 and 26 fF estimated, 10 to 31 fF on the starving nodes inside the drivers against 2 and 3 fF, and 2.2, 4.4 and 11.6 fF on the band plates against 0.5, 1 and 2 fF. With those loads scaled to the present drivers and units (ring nodes 25 to 36 fF, starving nodes 6 + 3 fF and 5 + 2.5 fF a finger, plates 3.3, 6.6 and 17 fF), band 0 at 1.25 V at ss gives 784 MHz and at ss and -40 C 764 MHz (runs w1), under the 880 MHz that the extracted cell must reach. Open. The plates' wiring, which an open unit puts on its node, is the largest part that the drawing can still cut.

**The nstarve diode's flicker noise sets most of the ring's noise.** At the tt lock point the ring's figure of merit is -146.1 dBc/Hz at 1 MHz against -150 (noise by source below). The nstarve diode alone gives about 56% of it, two thirds of that its flicker noise, since its two line units are only 16 um2 and the nstarve line carries the tuning. Four stacks of two line units in place of two units, the same ratio of width to length at four times the area, raised the line and cut the tuning within a band, so bands overlapped by only 6.0% at ff, 125 C and 1.71 V (h3). Five stacks kept the overlap but put band 0 at 1.25 V at ss to 958.3 MHz and at ss and -40 C to 921.6 MHz, and moved the lock point to band 1 at 0.82 V, where the figure of merit was -146.5 dBc/Hz (h4). Neither is taken, and the noise row stays open.

**Power over its share.** At tt and 800 MHz the ring takes 3.66 mW in band 1 at 0.70 V and 4.22 mW in band 2 at 1.0 V, against about 2.5 mW. The stages that reach about 1000 MHz at ss with the estimated wiring carry about 130 fF a node on average, and the references take about 0.3 mW. Open.

### Hand runs of the second ring

Each run is the ring bench (benches/ring.sp with its fixture) on the schematic, run as `ngspice -b run.sp` with one thread in build/ring2/RUN. The deck is the sign-off decks' model header for the stated process, supply, temperature and passive corners, then spice/ring.spice of the named netlist with the bias, tap buffer and kit cells, then the bench's body. Frequencies are in MHz, and the overlap is the least between adjacent bands from `nepmeasure tuning`, which fails where 500 to 800 MHz is not covered. Every point of every run oscillated.

| Run | Netlist | Corner | Band 0, 0.45 V | Band 0, 1.25 V | Band 7, 0.45 V | Overlap |
|---|---|---|---|---|---|---|
| b1_tt | b1 | tt, 1.8 V, 27 C | 1058.9 | 1370.2 | 633.6 | 500 MHz not reached |
| b1_ss_hot | b1 | ss, 1.71 V, 125 C, res and cap high | 902.2 | 1064.5 | 510.9 | 500 MHz not reached |
| b1_ff_cold | b1 | ff, 1.89 V, -40 C, res and cap low | 1285.5 | 1881.9 | 820.3 | 500 MHz not reached |
| c1_ff_cold | c1 | ff, 1.89 V, -40 C | 1279.6 | 1874.4 | 672.3 | 500 MHz not reached |
| c2_ss_hot | c2 | ss, 1.71 V, 125 C | 896.8 | 1058.6 | 340.8 | -9.7% |
| c2_ff_cold | c2 | ff, 1.89 V, -40 C | 1276.4 | 1869.2 | 552.1 | 500 MHz not reached |
| d1_ss_hot | d1 | ss, 1.71 V, 125 C | 405.5 | 720.1 | 167.9 | 800 MHz not reached |
| d1_ff_cold | d1 | ff, 1.89 V, -40 C | 475.2 | 1072.5 | 237.6 | 78.4% |
| d2_ss_hot | d2 | ss, 1.71 V, 125 C | 577.3 | 889.8 | 248.4 | 60.1% |
| e1_ss_hot | e1 | ss, 1.71 V, 125 C | 599.6 | 923.8 | 260.0 | 61.3% |
| e1_ff_cold | e1 | ff, 1.89 V, -40 C | 734.3 | 1477.1 | 378.4 | 77.8% |
| e1_ff_hot | e1 | ff, 1.71 V, 125 C, res and cap low | 889.6 | 1237.7 | 473.1 | 63.6% |
| e2_ss_hot | e2 | ss, 1.71 V, 125 C | 870.7 | 1036.4 | 395.8 | 16.5% |
| e3_ss_hot | e3 | ss, 1.71 V, 125 C | 588.8 | 906.3 | 254.4 | 60.7% |
| f1_ss_hot | f1 | ss, 1.71 V, 125 C | 610.5 | 943.8 | 264.7 | 62.0% |
| g1_tt | g1 | tt, 1.8 V, 27 C | 652.7 | 1177.4 | 251.5 | 63.4% |
| g1_ss_cold | g1 | ss, 1.71 V, -40 C, res and cap high | 420.7 | 890.3 | 146.4 | 64.3% |
| g1_ff_hot | g1 | ff, 1.71 V, 125 C | 903.0 | 1258.4 | 398.7 | 51.8% |
| h1_ss_cold | h1 | ss, 1.71 V, -40 C | 521.4 | 983.2 | 184.7 | 60.5% |
| h1_ff_hot | h1 | ff, 1.71 V, 125 C | 1039.7 | 1318.1 | 469.6 | 36.8% |
| h2_tt | d7b6861 | tt, 1.8 V, 27 C | 784.1 | 1282.4 | 255.1 | 49.3% |
| h2_ss_hot | d7b6861 | ss, 1.71 V, 125 C, res and cap high | 715.5 | 998.1 | 215.4 | 27.9% |
| h2_ss_cold | d7b6861 | ss, 1.71 V, -40 C, res and cap high | 520.9 | 981.9 | 151.3 | 51.2% |
| h2_ff_cold | d7b6861 | ff, 1.89 V, -40 C, res and cap low | 905.6 | 1693.8 | 322.4 | 60.6% |
| h2_ff_hot | d7b6861 | ff, 1.71 V, 125 C, res and cap low | 1037.9 | 1316.0 | 392.3 | 20.2% |
| h2_ss_hot_lowrc | d7b6861 | ss, 1.71 V, 125 C, res and cap low | 851.9 | 1074.7 | 326.6 | 21.8% |
| h3_ss_cold | h3 | ss, 1.71 V, -40 C | 557.4 | 994.4 | 162.7 | 48.0% |
| h3_ss_hot | h3 | ss, 1.71 V, 125 C | 766.7 | 1012.6 | 234.5 | 16.4% |
| h3_ff_hot | h3 | ff, 1.71 V, 125 C | 1092.1 | 1328.8 | 416.6 | 6.0% |
| h4_ss_cold | h4 | ss, 1.71 V, -40 C | 455.5 | 921.6 | 130.7 | 54.3% |
| h4_ss_hot | h4 | ss, 1.71 V, 125 C | 662.4 | 958.3 | 196.2 | 32.7% |
| h4_ff_hot | h4 | ff, 1.71 V, 125 C | 965.0 | 1269.6 | 359.7 | 29.0% |
| w1_ss_hot | w1 | ss, 1.71 V, 125 C | 564.3 | 784.4 | 213.1 | 800 MHz not reached |
| w1_ss_cold | w1 | ss, 1.71 V, -40 C | 409.4 | 764.2 | 149.4 | 800 MHz not reached |

The netlists differ from d7b6861 as follows. b1 has MIM units of 2 by 2 um, one nstarve and two pstarve line units, a V-to-I of 26 kOhm and enable buffers of half the width. c1 and c2 are b1 with units of 2.5 and 3 um and the present enable buffers. d1, d2, e1, e2 and e3 have 2.5 um units, 26 kOhm and nstarve and pstarve line units of 3 and 6, 2 and 4, 2 and 2, 1 and 3, and 2 and 3. f1 is e1 with one pstarve unit, g1 is f1 with 3 um units, and h1 is g1 with 19.5 kOhm. h3 and h4 are d7b6861 with the nstarve diode as four and five stacks of two line units. w1 is d7b6861 with the drawn wiring of the first drawing, scaled as in the note above.

Probe runs hold one band and control voltage for 30 ns and read the period between the third and fourth tap rises after 15 ns and the ring's own supply current over that period (build/ring2/probe/run.sp on the same header and fixture, with the ring on its own supply).

| Run | Netlist | Point | Frequency | Ring supply |
|---|---|---|---|---|
| probe | first cut, 4 um starving units, four nstarve units | tt, band 0, 1.25 V | 265.1 MHz | 0.67 mA |
| probe, band cells removed | same | tt, band 0, 1.25 V | 319.1 MHz | 0.69 mA |
| p3_tt | 8401c97 with 3 by 3 um units | tt, band 0, 1.25 V | 641.2 MHz | 1.36 mA |
| p3_tt, band cells removed | same | tt, band 0, 1.25 V | 785.3 MHz | 1.43 mA |
| p2_tt | p3 with three nstarve units | tt, band 0, 1.25 V | 489.6 MHz | 1.09 mA |
| p4_tt | 8401c97 | tt, band 0, 1.25 V | 679.3 MHz | 1.38 mA |
| p4_ss | 8401c97 | ss, band 0, 1.25 V | 567.1 MHz | 1.12 mA |
| v4_ss | 8401c97 with four-finger stages and two pstarve units | ss, band 0, 1.25 V | 809.5 MHz | 1.57 mA |
| v5_ss | v4 with a stage 0 of twelve fingers | ss, band 0, 1.25 V | 880.9 MHz | 1.76 mA |
| v10_ss | v5 with five-finger stages and stage 0 keepers of three | ss, band 0, 1.25 V | 1012.6 MHz | 1.96 mA |
| v11_ss | b1 (v10 with a stage 3 of seven fingers) | ss, band 0, 1.25 V | 1067.0 MHz | 2.09 mA |
| h2_power_tt_b1 | d7b6861 | tt, band 1, 0.70 V | 806.4 MHz | 2.03 mA, 3.66 mW |
| h2_power_tt_b2 | d7b6861 | tt, band 2, 1.00 V | 794.3 MHz | 2.34 mA, 4.22 mW |

The figure of merit comes from the model bench's block measurements, `bash benches/model/measure.sh full` run by hand at tt with the corner's header, spice/ring.spice of d7b6861 and the other cells of spice/ as SIGNOFF_NETLIST, SIGNOFF_DIR=build/ring2/fom_h2_tt and MODEL_SLOTS=3. The search's lock point for 800 MHz is band 2 at 1.017 V, where the ring runs at 801.4 MHz from 4.21 mW. It is an estimate from .noise and the impulse sensitivity, as every figure of the bench.

| Offset | Ring noise | Figure of merit |
|---|---|---|
| 100 kHz | -67.99 dBc/Hz | -139.8 dBc/Hz |
| 1 MHz | -94.23 dBc/Hz | -146.1 dBc/Hz |
| 10 MHz | -117.00 dBc/Hz | -148.8 dBc/Hz |
| 50 MHz | -134.14 dBc/Hz | -152.0 dBc/Hz |

For the noise by source, the bench's four stage noise decks were run again with one summary point a decade, so that ngspice writes each device's noise (build/ring2/sources/fom_h2_tt). The devices' noise was summed by group and each group passed alone through benches/model/phase_noise.awk with the same impulse sensitivity. The groups' shares are of their power sum, which lies 0.6 dB above the bench's total since the bench adds the flicker terms before squaring.

| Source | At 1 MHz | Share |
|---|---|---|
| nstarve diode (of which its flicker noise) | -96.12 dBc/Hz (-97.98) | 55.9% (36.5%) |
| starving devices of the stages (of which flicker) | -100.27 dBc/Hz (-101.27) | 21.5% (17.1%) |
| reference pfet and shift | -103.34 dBc/Hz | 10.6% |
| nstarve copy pfets | -107.96 dBc/Hz | 3.7% |
| V-to-I follower and resistors | -107.98 dBc/Hz | 3.6% |
| degeneration resistors of the nstarve copy | -108.50 dBc/Hz | 3.2% |
| inverters and gate switches of the stages | -114.50 dBc/Hz | 0.8% |
| pstarve copy, mirror, sinks and diode | -115.92 dBc/Hz | 0.6% |
| band switches, enable, select and coupling | below -140 dBc/Hz | under 0.1% |

The same measurement of h4 gave -94.07 dBc/Hz at 1 MHz in band 1 at 0.82 V, 801.3 MHz from 3.63 mW, a figure of merit of -146.5 dBc/Hz (build/ring2/fom_h4_tt).

## Second ring layout

The failures below were met while drawing the second ring's cell (doc/layout.md) and checking it with `signoff run signoff/ring.toml` and Magic's DRC on the kit's full rules.

**The disable switch's upper contacts met the first starving row.** A unit switch of 3.75 um stands 1.25 um taller than the pull row, and at L = 0.15 the kit alternates its poly contacts above and below, so those above sat on the first starving row's gate bar (poly and contact spacing). The starving rows start 5.2 um above the pull row.

**Starving rows of 2 um fingers were packed too close.** At a pitch of 2.6 um the next row's gate contacts stood 0.2 um from the diffusion below (0.235 needed) and its gate bar 0.03 um from the poly ends. The rows keep a pitch of 2.9 um.

**Band units of different bits were too close.** A MIM keeps 1.34 um from metal 3 of another net, and units of bits 1 and 2 side by side or a row apart stood 0.6 and 1.2 um off. Bit 1's units sit 1.34 um from bit 2's plate, bit 0's unit apart in the upper row, and neighbouring blocks keep the same distance.

**Stubs of one node from both rows touched.** Where a node's stubs from row a and row b land 0.4 um apart on one track, their metal 2 pads left a gap under the spacing rule. Stubs of one node closer than 0.6 um share their metal 2.

**The band switches' sources were open.** The unit switches came from the kit with their guard ring, and the ring alone does not reach the source column, so LVS found 24 switch sources off vss. A li strap joins each source column to its ring.

**The schematic's wire loads failed LVS.** `signoff extract` matched the cell, but `signoff run signoff/ring.toml` refused the schematic while it held the estimated wire capacitors, which can't be drawn. The netlist drops them now that the cell is drawn.

**The switch lines stopped at the coupling slot.** With the coupling gate between stage 0's driver and its keeper, the enable and disable lines of the keeper ended at the coupling cell, which carried no switch lines, and LVS found them apart from the buffers. The coupling and balance cells carry both lines, and the coupling pfet's gate reaches the near tap in li under them.

**Band units of 3.5 um needed wider spacing of metal 4.** A top plate over 3 um wide asks 0.4 um of the metal 4 beside it, and the bar joining the top plates stood 0.3 um from the bottom plates' via 3 columns. The bar and the upper row moved out by 0.1 and 0.2 um.

**The first netlist of the second ring missed the range drawn and as a schematic.** Band 0 at 1.25 V gave 513.8 MHz at ss on the extracted cell against 565.7 MHz on the schematic with its estimated wire loads (ring bench, `signoff sim`). The schematic's stages grew, and the present cell gives 805.1 MHz at ss against the schematic's 998.2 MHz (doc/layout.md).

**The third attempt at the top range fell short at ss.** After the first drawing at 513.8 MHz and the resized one at 805.1 MHz, band 0 at 1.25 V on the extracted cell was aimed at 880 MHz at ss and at ss and -40 C. The open band units were the largest load that only band 0 carries, through each plate's capacitance to everything but its node, 11.1 to 11.4 fF on plate2 with the select lines and switches under it, and the switches' drain junctions. The units now stand clear of the switches and select lines, and each switch is two fingers about a shared plate column (Ring layout, section Band plates). A V-to-I of 13 kOhm with those plates gave 883.0 MHz at ss and 893.9 MHz at ss and -40 C as single points, with band 7 at ff, 125 C and 0.45 V at 430.5 MHz, but the ring bench at ss (commit 66c1197) gave band_overlap -5.6%. With that current the stages run near their own speed over most of the window, band 0 tuned only from 724.8 to 880.9 MHz and band 1 ended at 716.0 MHz. The resistor is 17.3 kOhm, one unit in series with three in parallel, and the cell of f790990 gives 853.8 MHz at ss (ring bench, overlap 25.4%), 847.0 MHz at ss and -40 C (hand run x_ss_cold), 380.2 MHz for band 7 at ff and 125 C with the least overlap 14.6% (x_ff_hot), at 3.88 mW a ring at 800 MHz at tt against 3.98 mW before. The cell grew from 155.5 by 80.2 um to 156.3 by 88.6 um. 880 MHz stays open. The top of band 0 now needs more speed from the stages themselves at the same current, not more current, since the window's top already sits where the lines barely starve them.

**The drawing script stays long.** The short drawing was tried twice on the same cell. Writing the placement searches out as the heights they found took the script from 1,444 to 1,056 lines, and drawing with fewer procedures took it to 928 (Ring layout, section Script), against a few hundred. Both rewrites leave the geometry as it was, and the geometry is the cause: finger rows at two pitches, gated and plain drivers of five widths, and two side blocks of parts on buses of 19 and 18 columns each need placements of their own. No fix is drawn. A short script needs the regular floorplan, with the band units over filled rows, that half the area needs as well (Ring layout, section Area).

## Sweeps

**The held band leaves the window at ss for N = 8.** In the drift sweep at ss on the first ring (`make sweep-drift SWEEP_CORNERS=ss`), a cold start at -40 C and 1.71 V found no band at 800 MHz and ended in cal_fail, and the band 0 that a start at 125 C chose at 1.23 V left the window as the die cooled. vctrl reached 1.34 V near 67 C, where lock was lost, and the logic held the loop with cal_fail. Band 0 at 1.25 V gives 805.5 MHz at 125 C and 765.6 MHz at -40 C at ss, so no band spans 800 MHz over the temperature range. The cause is the ring's range, and the fix is the second ring's target of at least 880 MHz in band 0 at 1.25 V at ss at either temperature. N = 5 to 7 held at ss, and every case held at tt. On the extracted third cell of the second ring both cases of N = 8 at ss held in band 0, with vctrl from 0.820 to 1.067 V, since band 0 at 1.25 V now gives 846.8 MHz at -40 C and 853.8 MHz at 125 C (`make sweep-drift`, commit 0c1ea11).

**The nearer band cannot reach 800 MHz on a loaded spine at ss.** In the spine sweep on the second ring's schematic at ss (`make sweep-spine SWEEP_CORNERS=ss SWEEP_OPTIONS=--schematic`, commit 28e82a8 of the ring), the array's search compared band 0, 928.2 MHz at vpreset, with band 1, 728.8 MHz, and kept band 1 as the nearer, as the logic does. Band 1 then reached only 792.4 MHz at 1.25 V, so no lock point was found. The band step at vpreset is about 200 MHz there while a band tunes by about 64 MHz above vpreset, so the nearer band can lie out of reach. The fix is open: either each band must tune above and below vpreset by at least half the step to its neighbour at every corner, or the search must keep the faster band when the nearer one does not reach the target at the top of the window. The spine as designed gave band 1 at 1.094 V at the same corner. On the extracted third cell, with the search that weighs the slower band's distance four times, the loaded spine at ss locks in band 0 at 0.789 V against 0.749 V as designed (`make sweep-spine`, commit 0c1ea11).

**A band chosen cold leaves the bottom of the window as the die warms at ss for N = 6.** In the drift sweep on the extracted third cell (`make sweep-drift`, commit 0c1ea11), a cold start at ss, -40 C and 1.71 V chose band 0 for 600 MHz and locked at 0.664 V. Band 0 at 0.45 V rises from 426.9 MHz at -40 C to 596.3 MHz at 85 C and 636.7 MHz at 125 C, so vctrl fell below 0.45 V near 88.7 C and lock was lost near 88.9 C. vctrl ran down to the pump's floor of 0.25 V, the logic set cal_fail 800 cycles later and held the loop at vpreset, and 201160 cycles of the ramp passed without lock. Band 1 spans 600 MHz over the whole range, from 321.0 to 664.4 MHz at -40 C and from 497.7 to 692.0 MHz at 125 C, and the start at 125 C chose it and held. At vpreset and -40 C band 0 runs at 687.9 MHz and band 1 at 532.7 MHz on the tables, 87.9 against 67.3 MHz from the target, and the search weighs the slower band's distance four times, so it kept band 0. The fix is open. Every other case at tt, ss and ff held.

**The phase margin at ss is 51.6 degrees with the pump gain of 2.** The model bench runs of the start sweep (`make sweep-start`, commit 0c1ea11, `signoff sim signoff/nepsync.toml model --corner ss`) gave a bandwidth of 2.04 to 3.74 MHz at ss and a least margin of 51.6 degrees, against at least 55. At N = 7 the lock point in band 0 at 0.567 V has a gain of 485 MHz/V, while the counts differ by 14 to 15, about 200 MHz/V over the step from vpreset to 0.583 vdd, so codes 27 and 29 give 3.51 and 3.74 MHz and 53.3 and 51.6 degrees. N = 6 in band 1 at 0.665 V gives 53.5 degrees at code 29. This is the cause of the pump gain's cut from 3, which reduced the bandwidth but not enough at ss. tt and ff keep 60.4 and 61.0 degrees.

**A supply step at lock broke the cold start at 1.89 V.** The first cut of the drift sweep's start at -40 C and 1.89 V put the ramp's 1.71 V tables on the loop in the cycle after lock, about 2 us before the logic judges lock at its deadline. The ring fell by 7% at once, lock dropped, and at the deadline the logic set cal_fail, so all four cases at tt were lost with vctrl inside the window (`make sweep-drift` on commit e4b59d1). A supply does not step by 0.18 V in 10 ns. The start is now held for 10 us and the supply then falls to 1.71 V over 100 us before the ramp, and every case holds.

## Second ring in the benches

The failures below were met when the benches first ran the extracted second ring (commit 4a6c2a5, `signoff sim` at ss, one bench at a time).

**The lag run ended before the second ring had answered.** The model bench stepped the control by 20 mV for 30 ns, sized for the first ring's lag of 4.3 ns. The second ring answers after about 4 ns and rises over some 15 ns more, so the fit took the unfinished rise for a lag of 35.4 ns and a step of 2.28 MHz, about twice what the tuning's gain gives, and the model put the margin at 30.9 degrees at N = 7. The same deck run by hand for 60 ns after the step gives 15.0 ns and 1.37 MHz, and the lag run now lasts 80 ns.

**One second ring alone left tap 0 still in band 7 at 0.45 V at ss.** The array bench's one-ring baseline found no 21st rise on tap 0 and gave no figure. The run by hand at 0.85 V in band 7 toggled every tap, 26 rises of tap 0 in 100 ns, and gave a skew of 67.8 ps, so the baseline now runs at 0.85 V.

**The nearer band topped out short of the target at ss.** On the third cell at ss the search kept band 1 for N = 7, whose count at vpreset lay nearer 700 MHz than band 0's, and band 1 then ended at 692.0 MHz at 1.25 V, so the model's cold start ended in cal_fail (model bench by `signoff sim` at ss, commit e73daa0). The second ring tunes from vpreset about three times as far down as up, 640 to 498 MHz against 640 to 692 MHz in band 1 at ss. The logic, the search of the array and pump benches, the loop bench's band and the logic bench's rule now weigh the slower band's distance four times.

**The approach run ended two picoseconds short at ss.** ngspice ended the approach at 3.0045e-6 s for a stop time of 3.0045023e-6 s, and the bench, which asked for the stop within 1 ps, failed the loop at ss. It now asks for half a step.

**The fb counter missed its period on the fastest ring.** With fb timed at the third cell's fastest band, 1452.8 MHz at ff over N = 5, the counter's ripple missed by 0.10 ns at the slow corner, mapped for area.

**The bandwidth rose to 5.3 MHz at ss with the pump gain of 3.** The gain count measures the ring between vpreset and 0.583 vdd, where the second ring's tuning flattens, and the weighed search puts most lock points below vpreset, where it is steeper. At ss for N = 7 the lock point in band 0 at 0.567 V had a gain of 485 MHz/V while the counts differed by 14 to 15, so code 40 to 43 gave 4.9 to 5.3 MHz and a margin of 40.3 degrees, and at tt 4.11 MHz and 54.3 degrees (model bench by `signoff sim`, commit ea55333). The bandwidth spanned 2.53 to 5.25 MHz over N and the corners, so the pump gain at reset is now 2, which scales every code by two thirds.

**The loop bench's second free run at ff found another operating point.** At ff on the third cell the first free run gave 804.7 MHz at 0.79288 V, 4.7 MHz off the target, and the second, 7 mV lower, 772.3 MHz from an operating point that only source stepping found (loop bench by `signoff sim` at ff, commit 0c1ea11), so the bench failed. The tolerance of the free run was widened from 4 to 8 MHz, since the step run's reference takes the array's own rate. That widens a check rather than mending the cause, which is that each free run finds its operating point afresh. The mend is open: the second run should start from the first run's state.

**The model bench counted the starving lines' noise once a node.** Each held-node deck carried the ring's whole control path, so the noise current of every held stage held the lines' noise, and the eight nodes' contributions were added as if independent, where the lines move every stage together. The held-node decks now hold the lines at their operating points, and each line's noise from .noise times the ring's gain to it, from a 5 mV step in series with the line, enters the model as one term, the lines added with their correlation (Loop model, section Starving lines). At tt on commit 848ff7d the ring's stages alone give -99.17 dBc/Hz at 1 MHz and its lines -89.68, the whole ring -89.22 against -92.93 before, its figure of merit -141.45 against -145.16 dBc/Hz and the jitter estimate 5.13 against 4.11 ps. At ss the figure of merit is -146.18 against -147.75 dBc/Hz and the jitter 3.68 against 3.41 ps.

**One control lag stood for every N.** The lag was measured at the 800 MHz lock point alone, and the model applied it at every N, whose lock points lie in other bands at other control voltages. The bench now finds each N's lock point as the logic's search would and measures the lag there. At tt the lags of N = 5 to 8 are 8.82, 9.64, 9.93 and 9.08 ns, at ss 12.21, 12.58, 12.95 and 11.85 ns, and the least margin at ss fell from 51.6 to 50.5 degrees at N = 7 (model bench by `signoff sim`, commit 848ff7d).

**The model bench's lock point did not weigh the slower band.** Its copy of the search compared the two bands' distances alike, while the logic and the other benches weigh the slower band's four times. It kept the same band for 800 MHz at tt and ss either way, so no earlier figure moved, but the lock points of the other N now come from it, and it weighs as the logic does.

## Run time on the second ring

**The lock run at ss waited for the settling run.** At ss the 110 cycles in lock followed the block measurements, the approach, the settling run and the free run, one after the other. In the CI run of commit 71b36aa on a clean clone (stopped before its end) the loop bench at ss reached its lock run 609 s after it started, the block measurements having taken 167 s, the approach 125 s, the settling run 238 s and the free run 78 s, and the lock run then set CI's wall time. The free runs need only the band, the pump code and the band's tuning, so they now start at the control voltage where the tuning meets the target as soon as the model's step run has given the code, and the lock run follows them at once with its reference edges in phase with fb. The approach and the settling run go on beside them, and the step run, which takes the settling run's static phase, follows the settling run. The bench's other runs start at a lower priority than the block measurements, the free runs and the lock run at ss. In the loop bench at ss by `signoff sim` on commit 810c0a1 the lock run started 149 s after the bench and the bench ended 1220 s after it started.

**The free runs found their operating point afresh.** The mend of the failure above with the widened tolerance: the second free run now goes on from the first run's state, with the filter's nodes at the corrected vctrl, and the tolerance is 4 MHz again. In the loop bench at ff by `signoff sim` on commit d47f567 the first run gave 804.716 MHz at 0.792880 V and the second, continued at 0.785981 V, 800.082 MHz.

**Steps of 25 ps moved the lock run.** The lock deck and state of the loop bench at ss (`signoff sim` on commit c40b87a) were run by hand for 42 cycles with steps of up to 20 and 25 ps side by side, 25 ps being 50 steps a cycle at 800 MHz. The longer steps cut the run from 603 to 522 CPU seconds. With 20 ps the PFD error went from -34 to -2 ps by cycle 11 and then to -19 ps, as in the whole run, while with 25 ps it swung out to +39 ps and was still at +3 ps at cycle 42, since the rings no longer ran at the rate that the free run had found with 20 ps steps. The lock run keeps 20 ps steps.

**The lock run's mean carried the restart's swing.** Started in phase with fb and settled for 20 cycles, the lock run at ss gave a static phase error of 16.29 ps, but the means of the two halves of its 100 cycles differed by 4.41 ps (`signoff sim` at ss, commit c40b87a). The PFD error came within 3 ps of fb by cycle 11 and then swung out to 19 ps and back to 10 ps over the next 110 cycles, about three times the 36 cycles of the filter's zero, so 20 cycles caught the swing at its height. The 100-cycle mean from cycle 11 differed from that from cycle 21 by 0.5 ps and spans the swing, so the lock run now settles for 10 cycles. On commit 810c0a1 it gave 15.90 ps with 0.53 ps between the halves, in 1069 CPU seconds against 1720 for the longer run on a busier machine.

**The array's search overshot the second ring's bands.** The band walk guessed the next band from a band ratio of 1.08, the first ring's, while the second ring's bands 0 to 3 lie 1.16 to 1.24 apart at 0.85 V (ring bench at tt, ss and ff), and the control steps started from a gain of 450 MHz/V. At ff one sample counted bands 1, 5, 2, 4 and 3 before its control steps. The walk now takes a ratio of 1.2, and the control steps follow a parabola through the latest count, bent by about -950 MHz/V² as the second ring's tuning is between vpreset and the lock point. In the array bench at ff by `signoff sim` on commit e4a8d5f, six of the nine runs took five counts, one took 12 when the counts scattered by more than the tolerance near the lock point, and every run kept its band.

## Control path

The control path of the second ring, a native follower into a resistor with a shifted pfet reference copied onto two line diodes, was replaced by an amplifier that drives the nstarve line itself (spice/ring.spice, sections CONTROL AMPLIFIER to NSTARVE AND PSTARVE LINES, and Ring layout, section Control block).

### The first V-to-I

The design review's figures of the control path of commit 8b340a1, kept for comparison: the ring's frequency followed a vctrl step with a lag of 9.1, 11.9 and 7.4 ns at tt, ss and ff (model bench), and that lag cost about 16 degrees at 3.7 MHz, so the phase margin at ss was 51.6 degrees. Band 0 at ss and 125 C gained 539, 326, 176 and 44 MHz/V over the four steps of 0.2 V from 0.45 V. Band 0 at 0.45 V ran at 426.9 MHz at ss and -40 C and at 636.7 MHz at 125 C, 49% more, and a band held from -40 C at ss lost lock near 89 C in the drift sweep. By hand on the joined extraction of 8b340a1 at tt and vctrl 0.83 V, the nstarve diode carried 67 uA, the whole path 155 uA from the ring's supply, and the nstarve line's noise was 21.9 nV/rtHz at 1 MHz.

### Hand calculation

The nstarve line carries about 420 um of starving gates at L = 0.5, 1.8 pF, and about 2.1 pF with wiring and the ring running (the lag of 6.0 ns behind a diode of 0.35 mS at tt, run s_lin1 below); the amplifier's AC runs, with the ring disabled and its starving fingers in deep triode, see 3.0 pF. The ring itself answers a step on a stiff line with a fitted lag of about 1.0 ns at ss (run k20), so 3 ns leaves 2 ns for the line. Behind a diode that needs gm = C / 2 ns, about 1.05 mS; at the line's overdrive of 0.35 to 0.45 V a diode gives about 5 mS/mA, so about 210 uA into it, three times the present diode, and its copies would load the V-to-I's gate line as heavily. An amplifier that drives the line directly and senses it through a replica settles with tau = C / (Gm beta), where beta = dF/dVn = 2 F / Vov, 2.5 to 4 over the window, the gain from the line to the force node; 2 ns needs Gm of 0.3 to 0.45 mS, about 20 uA a side of a native pair in weak inversion. With the line as the dominant pole, the amplifier's unity lies at 50 to 100 MHz, and the nodes behind it must stay above about 300 MHz: the sense diode (gm about 0.4 mS on 0.15 pF), the force node (10 kOhm on 40 fF), the folds (0.2 mS on 50 fF) and the mirror. For the input range, a native nfet at 5 to 20 uA and W/L of 20 needs 0.10 to 0.16 V at ss and -40 C, 0.02 to 0.06 V at ss and 125 C and 0.05 to 0.11 V at ff and -40 C (1.89 V), so at 0.45 V its tail keeps 0.29 V against 0.18 V of saturation, and with its drains folded at 0.25 V under vdd it saturates up to 1.25 V. An lvt pfet pair needs 0.73 to 0.83 V at ss and -40 C, which caps its input at 0.73 V, and an lvt nfet pair 0.54 to 0.60 V, which floors it at 0.72 V.

### Hand runs of the control path

While designing, each run took the joined extraction of the cell of commit 8b340a1 (the build of `make extracted` on 8b340a1), removed its control devices and the wiring of their nets, and added the schematic control block with estimated wire loads, so that the core carried its drawn loads. The ring bench's deck (benches/ring.sp with its fixture) and the model bench's lag deck (benches/model/lag.sp, filled as benches/model/measure.sh fills it, fitted by lag.awk) ran by hand with the sign-off decks' model header in build/ctl. A lag run's lock point follows the model bench's rule, the band nearest the target at vpreset and the control voltage where its tuning meets the target. The AC runs broke the loop at the amplifier's force input. Runs named ext ran the same decks on the joined extraction of the drawn cell.

| Run | Netlist | Figures |
|---|---|---|
| s_old_p, s_k1, s_k2.5 | ideal line currents into the nstarve diode, old pstarve path; pstarve on vss; diode and current times 2.5 | lag at tt 6.19, 5.83 and 2.63 ns |
| s_lin1 | ideal current of 86 uA/V times vctrl, pstarve on vss | lag 6.0 ns at tt, 7.8 and 7.2 ns at ss (800 and 500 MHz), 5.0 ns at ss and -40 C; at ss band 0 at 0.45 V 486.8 MHz at -40 C, 635.6 MHz at 125 C, band 7 146.1 and 199.1 MHz |
| s_lin3 | the same, diode and current times 3 | lag 2.3 ns at tt, 3.0 and 2.8 ns at ss |
| v1 | folded native amplifier with resistor loads on the folds | unity 43.6 MHz at tt, lag 3.3 ns |
| v2 to v5 | pfet top sources | at ss and -40 C the folds kept 0.4 to 3 uA, lag 4.9 ns there |
| v7 | fixed fold ratio, force resistor all n diffusion | lags 2.0, 2.8 and 1.5 ns at tt, ss and ff with 27 to 32% overshoot; band 0 at 0.45 V at ss -3% from -40 to 125 C; ff, 125 C, 1.89 V latched |
| v8 | native pair W = 40, L = 0.6 | line noise 33.3 nV/rtHz at 1 MHz, 27 nV of it from the replica of 8 um2 at 30 uA |
| c9 | replica 70 uA, sense and copy degenerated | lag at ss 2.87 ns at 0.80 V, 3.33 ns at 1.03 V; at ss and 1.25 V beta 0.99 and unity 13.5 MHz |
| g11z300 | tail 6 units, 300 Ohm between amplifier and line | margin 56 degrees at ff; lag at ss 2.79 ns, 3.04 ns at 1.03 V |
| f1 | 200 Ohm | ff, -40 C, 1.89 V, res and cap high: six bands at 0.45 V in a slow mode with pairs alike, about 105 MHz |
| f2 | f1 with one bias unit added to the replica's current | band 0 at 0.45 V +23% and band 7 +29% from -40 to 125 C at ss |
| f3 | f1 with 25% more current | lag at ss 3.14 and 3.23 ns |
| s1 | netlist of commit aa4a19d, tail 8 units, 10% more current than f1 | lags 1.74 and 1.64 ns at tt, 2.70 and 2.87 ns at ss, 1.15 and 1.02 ns at ff (800 and 500 MHz); margin 60, 68 and 49 degrees at tt, ss and ff; line noise 21.0 nV/rtHz at 1 MHz; ring 4.05 mW at 809 MHz at tt (model bench) |
| ext1 | first drawing, tail 8 and top 6 units | lag at ss 2.87 and 3.04 ns; margin 39 degrees at ff |
| ext2 | drawing of commit b9771d9 | lags below |

### Failures of the control path

**A diode fast enough would cost three times its current.** With ideal line currents into the nstarve diode, tying pstarve to vss took the lag at tt from 6.19 to 5.83 ns (the pstarve line moved by 11 mV over the window and set 10% of the gain), and 2.5 times the diode and its current gave 2.63 ns (s_k1, s_k2.5). At ss the same scaling by 3 gave 3.04 ns (s_lin3), about 175 uA at the lock point before the V-to-I and its copies. The line is driven by the amplifier instead.

**Resistor loads on the folds took the signal.** With 8 kOhm from vdd to each fold, the cascode's 1/gm of 14 kOhm at 7.6 uA took only 38% of the native's current, and the loop's unity was 43.6 MHz at tt (v1). Pfet sources hold the folds.

**Top sources set by a ratio starved the folds at ss and -40 C.** Top units of L = 1 to 2 at 0.25 V under vdd give 20 to 30% less than their diode at 0.8 V, so four top units over a tail of four left the folds 0.4 to 3 uA at ss and -40 C (v2 to v4), and five top units over a tail of eight left none. The folds now have two units each, and the fold bias follows the top diode through an xhigh unit, so the folds sit about 0.25 V under vdd at every corner.

**The force node and the copy at the top of the window.** At ss and 1.25 V the copy pfet of W = 6 left saturation, beta fell to 0.99 and the loop's unity to 13.5 MHz (c9). The sense and copy pfets are W = 16 at L = 0.5 with 0.94 kOhm of degeneration each. The force resistor is mostly n diffusion, whose capacitance stays at its grounded end behind a poly head.

**The replica's noise.** A replica of 8 um2 at 30 uA left 33.3 nV/rtHz on the line at 1 MHz against the diode's 21.9 (v8). The replica is 42 um2 and carries 70 uA at 0.85 V with the copy, and the line has 21.1 nV/rtHz at 1 MHz on the drawn cell.

**Margin at ff and -40 C.** The native pair's gm per current is 1.7 times higher at -40 than at 125 C, so a loop fast enough at ss had 37 degrees at ff (g11). A resistor of 200 Ohm between the amplifier's output and the line, where the replica's gate sits on the amplifier's side, gives a zero with the line's 2.6 pF and 49 degrees on the schematic (s1); 300 Ohm gave 56 degrees but 3.04 ns at ss (g11z300). On the drawn cell it is 40 degrees, and a step at ff overshoots by about 45% and settles within 15 ns (ext2). Open.

**Temperature.** At a fixed current the ring ran 30.6 and 36% faster at 125 C than at -40 C at the bottom of the window at ss (s_lin1), so a current with no slope of its own would miss the 20%. res_high_po rises 9% from -40 to 125 C and n diffusion 26%; the force resistor is n diffusion with a poly head of a tenth of it. A fixed current of one bias unit added to the replica's raised the slope to 23 and 29% (f2), since the bias current rises with temperature.

**The bottom of the window at ff, -40 C, 1.89 V, res and cap high.** With f1's current six bands at 0.45 V ran in a slow mode, about 105 MHz with a0n and b0n alike for half of each cycle, and the ring bench took them for no oscillation. Ten percent more current starts band 7 in its proper mode at 138 MHz on the drawn cell.

**The ring latches at ff, 125 C and 1.89 V.** Disabled at that corner, the ring rests with a0n and b0n near 1.0 V rather than apart, the leakage of the gated stage 0 setting a0n, and on enable stages 0 to 3 settle with each pair alike. The ring bench there left 26 points of 40 at zero on the drawn cell (ff --at temp=125), most of them above 0.65 V, and 33 of 40 on the cell of 8b340a1 with its control path restored as schematic (run old_ffhot189). The cause is the core's start, not the control path. Open.

**The tuning stays curved.** The gain in a band at 0.65 V and at 1.05 V against the gain at 0.85 V (each over 0.45 to 0.85, 0.65 to 1.05 and 0.85 to 1.25 V) was 1.78 and 0.55 in band 0 at ss with a current proportional to vctrl (f1), 1.88 and 0.60 with an offset of one bias unit (f2), and 2.13 and 0.57 with 25% more current (f3); on the drawn cell it is 2.03 and 0.57 at ss, 1.62 and 0.55 in band 1 at tt and 1.32 and 0.68 in band 3 at ff. The ring's frequency flattens as the starving fingers leave saturation at the top of the window, whatever the current's shape, and a window starved at its top would lose band 0's 880 MHz at ss. Out of reach for the control path after the three attempts.

**The drawn wiring was four to sixteen times the estimates.** The schematic carried 3 and 4 fF on the new nodes before the drawing, and the extraction of commit b9771d9 gives 10.8 to 46.8 fF (Ring layout, section Control block). On the first drawing the lag at ss and the 500 MHz lock point was 3.04 ns and the margin at ff 39 degrees (ext1). Nine tail units and seven top units, and the mirror's degeneration at half its length, took the lag to 2.87 ns with the margin at 40 degrees. The miss of the estimates stays recorded; a floorplan that pairs the nets of both sides at one height would shorten the columns.

**The model bench counts the faster line's noise as white.** phase_noise.awk takes each stage's noise at 100 MHz as the white floor and weights it by the impulse sensitivity's rms. Behind the old diode the line's noise had fallen to 3.7 nV/rtHz at 100 MHz; the amplifier's line keeps 22.5 nV/rtHz there, so the bench puts the ring's noise at 1 MHz at -86.57 dBc/Hz and its figure of merit at -138.66 dBc/Hz, against -93.44 and -145.66 for the cell of 8b340a1 in the same hand run (model bench, `bash benches/model/measure.sh full` at tt on each joined netlist). With the nstarve line held by a quiet source at its operating point in the bench's stage noise runs, the rest of the ring gives -99.39 and -99.93 dBc/Hz at 1 MHz. The line's own noise reaches the ring as frequency modulation, (Kvn vn)² / (2 f²), with Kvn = 2.47 and 2.26 GHz/V from the lag runs' steps and the lines' slopes: -88.7 and -89.1 dBc/Hz at 1 MHz, and with the rest -88.3 and -88.8 dBc/Hz. That estimate puts the figure of merit at -140.4 against -141.0 dBc/Hz, 0.6 dB worse, the power included, and it counts the old line's noise 4.6 dB higher than the bench did. The line's noise is 21.1 against 21.9 nV/rtHz at 1 MHz, 16.9 against 14.9 at 10 MHz and 18.4 against 7.1 at 50 MHz (.noise at the line, ring disabled, at each cell's tt lock point). The model bench now holds the line quiet in its stage runs and adds the line's noise as one term of frequency modulation (Loop model, section Starving lines). On the drawn cell it gives a figure of merit of -140.39, -143.78 and -138.00 dBc/Hz at tt, ss and ff (model bench by `signoff sim`, commit c4f73e1), against -141.45 and -146.18 at tt and ss for the cell of 8b340a1 by the same method (commit 848ff7d), 1.1 and 2.4 dB worse. It stands in `signoff/pending` as ring_figure_of_merit.

**Power.** At 0.83 V at tt the control path of the drawn cell takes 266 uA from the ring's supply against 155 uA, about 136 uA in the amplifier's fourteen top units and its bias and 130 uA in the replica and the copy, and the ring takes 4.07 mW at its 800 MHz lock point at tt against 3.84 mW (model bench). Four rings add about 0.9 mW to the PLL's 18.26 mW. Open against the aim of 18 mW.

### Control path on the drawn cell

The ring bench on the joined extraction of commit b9771d9 (`signoff sim`, Ring layout, section Extracted ring) gave the lock points for the lag runs by hand on the same netlist.

| Corner | 800 MHz lock point | Lag | 500 MHz lock point | Lag |
|---|---|---|---|---|
| tt | band 1, 0.747 V | 1.74 ns | band 5, 0.918 V | 1.69 ns |
| ss | band 0, 0.719 V | 2.79 ns | band 3, 0.927 V | 2.87 ns |
| ff | band 3, 0.904 V | 1.11 ns | band 7, 0.862 V | 0.96 ns |

The fit steps through lags 3% apart, and 3.04 ns is the step after 2.87 ns. The loop's margin on the drawn cell is 54 degrees at tt, 66 at ss, 40 at ff and -40 C (1.89 V), 50 at ss and -40 C and 65 at ff, 125 C and 1.71 V.

| Corner | Band 0, -40 C, 0.45 and 1.25 V | Band 0, 125 C | Band 7, -40 C | Band 7, 125 C | Largest move |
|---|---|---|---|---|---|
| tt, 1.8 V | 596.6, 1274.8 MHz | 623.0, 1183.7 MHz | 195.3, 466.4 MHz | 203.1, 454.4 MHz | 7.1% |
| ss, 1.71 V, res and cap high | 536.1, 975.0 MHz | 567.5, 947.7 MHz | 163.2, 323.7 MHz | 174.2, 333.6 MHz | 6.7% |
| ff, 1.89 V, res and cap low | 654.3, 1580.2 MHz | 660.9 MHz, latched | 231.3, 634.4 MHz | 229.2, 595.5 MHz | 6.1%, band 0 at 1.25 V latched |

These are `signoff sim` ring runs with `--at temp=-40` or `--at temp=125` on commit b9771d9. Against the first V-to-I's 49% for band 0 at 0.45 V at ss, it moves 5.9%.

The model bench on the drawn cell (`signoff sim signoff/nepsync.toml model --corner X` with MODEL_SLOTS=3, commit b9771d9) gives a least phase margin of 67.3, 61.6 and 65.8 degrees at tt, ss and ff, against 60.4, 51.6 and 61.0 before, and a bandwidth of 2.05 to 3.21, 2.09 to 4.16 and 2.03 to 2.33 MHz. At ss and N = 5 the lock point in band 2 lies at 0.648 V, where the gain is 571 MHz/V, while the logic's count between vpreset and 0.583 vdd sees the flatter part of the tuning, so code 19 puts the bandwidth at 4.16 MHz, over the specification's 4 MHz. The curvature is the cause (failure above). With the count on the lock point's side, the line's noise as one term and the pump gain of 3, the model bench on the same cell gives 2.22 to 2.59, 2.74 to 3.31 and 2.05 to 2.33 MHz, least margins of 68.3, 65.2 and 65.9 degrees and jitter of 5.75, 5.44 and 5.92 ps at tt, ss and ff (commit c4f73e1). The runs above on commit b9771d9 had neither the side count nor the line's term, and their jitter of 6.04, 5.18 and 6.08 ps counted the line's noise as white.

## Benches on the forced control path

**The search swung about the target at ff.** In the CI run of commit 7949ce9 on a clean clone, the shared band and control search of the array, array_detuned and pump benches stepped at ff between about 798.6 and 801.4 MHz for 24 counts and gave up, so skew, skew_detuned and spur had no figure at ff. Every point after the first lay within 20 mV of the others, so each step took the fixed slope of 500 MHz/V while the ring gains about 780 MHz/V there, and each step overshot by as much as it corrected. The slope now comes from the farthest earlier point at least 2 mV away where none lies 20 mV away. In `signoff sim` at ff on the mended search the array's nominal run met the target in five control counts, and skew, skew_detuned and spur gave 4.41 ps over eight samples, 0.19 ps and -79.5 dBc.
