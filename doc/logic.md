# Control logic

The control logic, nepsync_ctrl in `rtl/nepsync_ctrl.sv`, is synthesisable SystemVerilog on the 100 MHz reference clock. It presets the loop, enables the rings, finds the band, measures the rings' gain in that band, releases the loop and then watches for lock. A register block holds N, a band override and the pump gain k, and the logic drives the pump code icp from k and the measured gain. The divided clock fb is counted in its own clock domain, and the count crosses to the reference clock through a synchroniser and a request and acknowledge handshake. The transistor benches do not run the logic. They set the band and the pump code from static sources chosen by the logic's rules, so the logic is not yet in a transistor run.

## Sequence

At reset, and at every restart, hold is asserted (vctrl held at vpreset, pump parked) and every ring is off. After 120 reference cycles, in which vctrl reaches vpreset with a fivefold margin at every corner, the rings are enabled one at a time, 16 cycles apart, ring 0 first.

The band search follows, most significant bit first, with band 0 the fastest. Each step sets the next bit, waits 16 cycles for the rings to settle, and counts fb rising edges over a 64-cycle window. The bit is kept while the count is at least 64, that is while the array with that bit still runs at or above the target at vpreset. The search thus ends on the slowest band b that still reaches the target.

That band alone can leave the lock point near the end of the control window (the design review, DR-2), so one more band is counted. For b below 7 this is band b+1, compared with the count that kept b. Where every bit was dropped, band 0 has never been counted, so band 0 is counted and compared with band 1, which the last step counted. The slower band's distance from 64 is weighed four times, and the band whose weighed distance is smaller is kept, a tie going to the faster band. The ring tunes about three times as far below vpreset as above it, so a slower band only a little nearer could top out short of the target, as band 1 did for N = 7 at ss on the second ring, where the model's cold start ended in cal_fail. When b is 7 there is no slower band, and the gain calibration follows at once. With the band override enabled, the search is skipped and the override band is used from the start of the preset, and the gain calibration begins with a count of that band at vpreset (Gain calibration).

## Gain calibration

The ring's gain Kv at the lock point spreads from 235 to 579 MHz/V over N = 5 to 8 and the corners, and it grows with frequency, so a pump code of k x N left the loop bandwidth at 1.39 to 3.66 MHz (model bench in the sign-off run). The logic therefore measures the gain in the chosen band, whether the search or the override chose it, and scales the pump code by it.

While hold is still asserted, the logic counts fb in the chosen band over 256-cycle windows at two preset levels, vpreset and the level on the lock point's side of it. The ring's tuning is curved, so a count between vpreset and a level on the far side reads the wrong part of the curve. The band's count at vpreset from the search decides the side. Where it was at least 64, the length of the search window, the band runs at or above the target at vpreset, so its lock point lies below, and the logic raises preset_low, which moves the preset reference from 0.473 vdd to 0.363 vdd (about 0.85 V and 0.65 V at 1.8 V). Otherwise it raises preset_high, which moves it to 0.583 vdd (about 1.05 V). The count is the kept band's own, from the search or from the second band count, and band 7 always takes the lower level, since the search reaches it only with a count at or above the target. After 32 cycles for vctrl and the rings to settle the logic counts at the side level, drops it, waits 32 cycles again and counts at vpreset. The count at vpreset comes last because the loop is released from vpreset, so no further wait is needed and the calibration takes as long as the count at the upper level alone did.

The difference is taken so that a ring that tunes gives a positive one on either side, the count at vpreset less the lower level's, or the upper level's count less the count at vpreset. It is Kv dV x 256 x 10 ns / N, and the code is

icp = clamp(round(k x 200 / difference), 1, 63),

which is k N times the ratio of a nominal gain to the measured one, the nominal gain being about 395 MHz/V for the step of 0.198 V at 1.8 V, which both side levels make. The pump current thus stays in proportion to N, scaled by the measured gain. On the ring bench's tables the difference lies between 12 and 51 counts, which with k = 2 gives codes of 8 to 33 (logic bench, Verification below). A small sequential divider forms the quotient, one bit a cycle over 11 cycles, with the rounding done by adding half the difference to the dividend, and the loop is released when it ends. Before the first calibration ends, icp is k x N.

With the band override no count of the band exists, so the logic counts it at vpreset first, over the 256-cycle window after the same 32 cycles of settling, and that count shows the side as the search's count does, at least 256 meaning the lower level. It then counts at that level, drops it, and holds vctrl at vpreset for another 32 cycles before the release, so that the loop starts from a settled preset as it does after a search. This path is 32 cycles longer than the calibration after a search, and as it skips the search and the second band count it still releases the loop about 3.1 us earlier.

A count that timed out or saturated, or a difference below 4 counts, sets cal_fail and leaves hold asserted, so the loop is never released with a code from a ring that does not tune. With the override a first count at vpreset that timed out or saturated sets cal_fail at once. The difference is kept, and a later write of k recomputes icp from it.

Then hold falls and the loop runs. The logic counts fb over 128-cycle windows back to back and samples up at every rise of reference_delayed and dn at every rise of feedback_delayed.

## Lock and calibration failure

Lock is asserted when the last 128-cycle count lies within one of 128 and 512 consecutive samples have been clean. Each sample joins up at a rise of reference_delayed and dn at a rise of feedback_delayed, and it is clean when both were low. It is dropped after two consecutive windows that miss or after four consecutive samples with up or dn high.

reference_delayed is the reference and feedback_delayed is fb, each passed through its own instance of the lock detector's delay cell, 654, 787 and 931 ps later at ff, tt and ss (the cell's bench). The PFD raises up about 260 ps after the reference edge at tt and dn as long after the fb edge, and clears both a reset pulse after the later of the two, so at zero phase error they are clear 359, 458 and 585 ps after the edges. A sample at the delayed edge then has a window of 295, 329 and 346 ps. With fb lagging, up is still high at reference_delayed once the lag passes the window. With fb leading, dn is still high at feedback_delayed once the lead passes it. A sample is therefore clean only while fb lags or leads by less than the window, and a ring too slow or too fast is dirty for all but that window of each slip. Its clean runs last the window's share of the slip period, 3.3% at tt. A loop that slips once in 1,000 reference cycles never shows more than 33 clean samples in a row, and 512 are needed. The count of 512 keeps a ring too slow or too fast that slips once in 15,399 cycles or faster from lock at tt, once in 17,309 at ff and once in 14,722 at ss (Detector resolution below). A slower slip can raise lock for part of a slip period, and the watch after the deadline then turns its loss into cal_fail.

A 32-cycle count alone had let a loop that slips a cycle every 400 reference cycles pass (the design review, DR-4). A sample at the falling reference edge, a window of about 4.8 ns, let a loop slipping once in 1,000 cycles raise lock for up to 1.19 us and one slipping once in 10,000 hold it through the deadline (the design review, DR-28).

The window was first narrow for a lagging fb only, with both outputs captured at reference_delayed. A leading fb raises dn before the reference edge, and the reset pulse ended it before reference_delayed rose, so a lead read clean until it came within the window of a whole cycle. A ring too fast slipping once in 1,000 cycles raised lock 4 times for up to 4.57 us in the logic bench's run of `signoff sim signoff/nepsync.toml logic` before the change, at a delay of 550 ps and with no PFD latency in the plant. The capture of dn at feedback_delayed mends this, and the same cases now keep lock low.

up is captured at reference_delayed and taken again at the falling clk edge, 3.5 ns or more later at any delay in range and any duty of 45 to 55%, and then at the rising edge. dn is captured at feedback_delayed, whose rise comes about the cell's delay after the reference edge in lock but drifts across the whole cycle while the loop slips, so its capture passes a two-flop synchroniser on the rising clk edge. The first flop has a whole cycle to settle, and whichever way it settles a dirty sample is at worst seen one cycle late, which costs nothing against a run of 512. The window itself does not depend on the duty.

Besides a failed gain calibration, the logic judges lock for cal_fail at a deadline 800 cycles (8 us) after release. If lock is not asserted then, cal_fail is set and hold is asserted again, so the loop is left open at vpreset. After the deadline a lock that is lost and not regained within the same 800 cycles sets cal_fail with hold in the same way. We chose cal_fail rather than an automatic restart. A loop that has lost lock for 8 us is not a clock a DDR PHY can use, and cal_fail says so once and leaves the loop parked at a known frequency, where a restart would show lock coming and going on a loop that keeps slipping. A restart is one register write away, and it also recovers a loop whose band has drifted away from the target. A lock that returns within the 800 cycles, as after a phase step on the reference, sets nothing. The loss itself shows at once on lock.

Every count has a time-out. A window that gets no answer from the fb domain within 32 cycles after it closes reads as zero, so a dead fb drops every bit, chooses band 0 and ends in cal_fail at the gain counts, before any release (the design review, DR-5).

## Restart

A write to N, to the band override or to the restart bit asserts hold and reruns the preset wait and the band search, with the registers kept. The restart takes effect on the cycle after the write. It also clears cal_fail, lock and the watch on lock after the deadline, and abandons any count in flight. Reset alone returns the registers to their defaults. A restart after cal_fail or after a lost lock takes the same path. A new N always needs a new search (the design review, DR-10), because a band that contains 800 MHz and tunes by a ratio of 1.32 can't reach 606 MHz. A write of k restarts nothing. Once a calibration has measured a difference, the divider recomputes icp from it, and the new code is out 13 cycles after the write. Before the first calibration, icp follows the new k x N on the next cycle. A restart keeps the difference and the code until its own calibration ends.

## Cold-start budget

The budget below counts reference cycles from the release of rst_n, with fb near its 100 MHz target. Each count takes its window plus the handshake that brings the result back, about 6 cycles at that rate.

| Step | Cycles | Time |
|---|---|---|
| Reset release through two flops | 2 | 0.02 us |
| Preset wait | 120 | 1.2 us |
| Ring enables, 4 x 16 | 64 | 0.64 us |
| Band search, 3 x (16 + 64 + 6) | 258 | 2.58 us |
| Second band count, 16 + 64 + 6 | 86 | 0.86 us |
| Gain counts at the side level and at vpreset, 2 x (32 + 256 + 6) | 588 | 5.88 us |
| Division of the code | about 13 | 0.13 us |
| Release of the loop | about 1131 | 11.31 us |
| Lock qualification, once the phase error is inside the window | at least 513 | 5.13 us |
| cal_fail deadline, after release | 800 | 8.0 us |

The gain calibration takes 6.00 to 6.02 us from the rise of the side level to the release in the cold starts of the logic bench, on either side, as it did with the upper level alone, since the side level is counted first and vpreset last. With the band override the calibration takes about 620 cycles, the first count at vpreset, the count at the side level and 32 cycles back at vpreset, which is 32 more than after a search, whose band search and second band count of about 344 cycles it skips. Before it, the loop model's cold start gave lock at 8.77, 8.79 and 8.77 us at tt, ss and ff, worst over N = 5 to 8 (model bench in the sign-off run). With it and 512 clean samples at the falling reference edge, the logic bench's cold starts on the ring bench's tables locked at 15.96 to 16.61 us, and the model bench gave 16.54, 16.56 and 16.54 us at tt, ss and ff (sign-off run). The narrow window waits for the phase error to fall inside it before the 512 samples count. With both captures and the cell's delays the logic bench's cold starts lock at 16.64 to 17.50 us at 50% duty and the tt delay of 787 ps, and at 16.63 to 17.52 us at 45 and 55% duty with the ff and ss delays of 654 and 931 ps (logic bench, `signoff sim signoff/nepsync.toml logic`). `build/model/nepmodel figures` on the model bench's parameter files of the sign-off run gives 17.08, 18.00 and 17.03 us at tt, ss and ff, worst over N = 5 to 8, inside the 20 us of the cold_start row. The model takes the cell's tt delay and latency at every corner. The model bench itself was not rerun then.

With the count on the lock point's side the sequence up to the release is as long as before, but the codes are lower where the lock point lies below vpreset, since the steeper gain there is now counted, and the loop takes longer to pull in from vpreset. The logic bench's cold starts lock at 16.72 to 18.07 us, against 16.70 to 17.72 us before (`signoff sim signoff/nepsync.toml logic` on commit 0595fd0, and `build/model/logic/logic_bench tests/cases/logic` built from commit eebca62), the longest at tt for N = 7, whose lock point lies 0.2 V below vpreset. The model bench gives 17.95, 18.33 and 17.18 us at tt, ss and ff, worst over N = 5 to 8, against 17.72, 18.01 and 17.20 us in the sign-off run of commit 8b340a1 (`signoff sim signoff/nepsync.toml model` at each corner on commit 0595fd0). The cold start thus grew by up to 0.32 us at ss, within the 20 us of cold_start. With fb dead each search count runs to its time-out (16 + 64 + 32 cycles) and each gain count too (32 + 256 + 32), so cal_fail is set about 1274 cycles after reset without a release, at 12.80 us in the logic bench. The longest path to cal_fail is a loop that is released and never locks, about 1931 cycles, and it came at 19.33 us in the logic bench. A first plan waited 200 cycles for the preset and 64 after each change of the preset level, which put that path at 20.75 us, past the 20 us in which a user waits for lock.

## Clock-domain crossing

The fb counter runs on fb and is never sampled while it counts. The reference side raises a request for the length of the window. In the fb domain the request passes two flops, the counter restarts at 1 on the first fb edge that sees it and counts every fb edge while it stays high, and a third flop returns it as the acknowledge. When the request falls, the counter stops one fb edge before the acknowledge falls. The reference side brings the acknowledge in through two flops and reads the count only after it has seen the acknowledge rise and fall again, so the count has been still for at least two reference cycles. Before it raises a new request it waits for an acknowledge still high from an earlier window to fall, so a stale answer can't be taken for a new one. That wait has the same time-out, after which the count reads as zero. Both ends of the window pass the same synchroniser, so the count is exact to one fb edge. The counter saturates at four times the longest window, 1023 for the 256-cycle gain window, so a very fast band can't wrap and look slow. A flop set on the edge that brings the count to 1023 stops it, so the comparison lies off the counter's carry path. At 220 MHz of fb a gain window counts about 563.

The fb domain is reset asynchronously by rst_n. While the request is low each of its flops has its reset value at its input, and the request stays low from reset until the first window, so rst_n may be released on any fb edge. The reference domain leaves reset through two flops, so all of its flops leave reset on the same edge. The PFD output up is captured at the rise of reference_delayed, taken again at the falling clk edge and then at the rising edge. dn is captured at the rise of feedback_delayed and passes two flops on the rising clk edge. The capture flops are reset by the reference domain's reset. Their state at the release does not matter, since the lock qualifier counts nothing before the release of the loop.

For timing, fb is a clock of its own, asynchronous to clk. The paths from the request flop into the fb domain, from the acknowledge flop into the reference domain, and from the counter to the reference-side count register cross between the two clocks. reference_delayed is a clock derived from clk by the delay cell, 654 to 931 ps later. Its capture flop launches on it and the falling-edge flop takes its output 3.5 ns or more later at 45 to 55% duty, and that reaches the rising-edge flop in half a cycle. feedback_delayed is a clock derived from fb by the second delay cell, asynchronous to clk, and the path from its capture flop to the first synchroniser flop crosses between the two. up and dn are asynchronous to every clock of the logic.

## Registers

| Address | Write | Read | Reset |
|---|---|---|---|
| 0 | bits 1:0 = N - 5, restarts calibration | same | 3 (N = 8) |
| 1 | bit 3 = band override enable, bits 2:0 = override band, restarts calibration | same | 0 |
| 2 | bits 2:0 = pump gain k, 1 to 7 (0 is taken as 1), no restart, recomputes icp | same | K_DEFAULT |
| 3 | bit 0 set restarts calibration | {2'b00, band, hold, cal_fail, lock} | status |

Bits not listed are ignored on write and read as zero.

Writes are ignored until the third reference cycle after rst_n rises. The register block is reset by the reference domain's reset, which leaves reset through two flops, so a write at either of the first two clk edges after rst_n rises is lost with no status to show it. A lost write of N leaves the logic calibrating at the reset N of 8.

## Ports

| Port | Direction | Width | Meaning |
|---|---|---|---|
| clk, rst_n | in | 1 | reference clock, asynchronous active-low reset |
| fb | in | 1 | divided clock from the divider, its own clock domain |
| reference_delayed | in | 1 | clk passed through the lock detector's delay cell, 654 to 931 ps later (787 ps at tt), rising edges used |
| feedback_delayed | in | 1 | fb at the PFD's input passed through a second instance of the same cell, rising edges used, its own clock domain |
| up | in | 1 | PFD output, captured at the rise of reference_delayed for the lock qualifier |
| dn | in | 1 | PFD output, captured at the rise of feedback_delayed for the lock qualifier |
| reg_we | in | 1 | register write strobe, one clk cycle |
| reg_addr | in | 2 | register address |
| reg_wdata | in | 8 | write data |
| reg_rdata | out | 8 | read data of reg_addr, combinational from the registers |
| n_sel | out | 2 | N - 5 |
| band | out | 3 | shared band code, 0 is the fastest band |
| icp | out | 6 | pump current code, round(k x 200 / difference) after the gain calibration, k x N before the first |
| ring_en | out | 4 | ring enables |
| hold | out | 1 | holds vctrl at vpreset, or at the level that preset_high or preset_low selects, and parks the pump |
| preset_high | out | 1 | moves the preset reference to 0.583 vdd, only while hold is asserted |
| preset_low | out | 1 | moves the preset reference to 0.363 vdd, only while hold is asserted and never with preset_high |
| lock | out | 1 | lock status |
| cal_fail | out | 1 | calibration failed |

Every output except reg_rdata comes straight from a flop.

## Parameters

| Parameter | Default | Meaning |
|---|---|---|
| PRESET_CYCLES | 120 | wait for vctrl to reach vpreset |
| ENABLE_SPACING | 16 | cycles between ring enables |
| SETTLE_CYCLES | 16 | wait after each band change |
| COUNT_WINDOW | 64 | search window, also the target count |
| LOCK_WINDOW | 128 | lock window, also its target count |
| CLEAN_SAMPLES | 512 | consecutive clean PFD samples for lock |
| CAL_TIMEOUT | 800 | cycles from release to the lock judgement, and the time a lock lost after it has to return |
| COUNT_TIMEOUT | 32 | cycles a closed window waits for its answer |
| GAIN_SETTLE | 32 | wait after each change of the preset level, and at vpreset before the release after the override's side count |
| GAIN_WINDOW | 256 | window of each gain count, also the target of the override's first count at vpreset |
| GAIN_SCALE | 200 | the code is k x N where the difference is GAIN_SCALE / N |
| GAIN_MIN_DIFFERENCE | 4 | smallest difference taken as a tuning ring |
| K_DEFAULT | 3 | pump gain at reset, held to 1 to 7; 3 puts the forced control path's bandwidth at 2.0 to 3.3 MHz over N and the corners, where 2 left it at 1.33 MHz at tt |

COUNT_TIMEOUT covers the three fb edges and two reference cycles of the handshake down to an fb of about 10 MHz, far below the slowest band at vpreset divided by 8. Every count parameter must be at least 1.

## Detector resolution

`build/model/logic/logic_bench tests/cases/logic --scan` runs the logic bench's plant at tt with the ring pinned at the release and the divider placed so that fb meets the next reference edge, the start of the clean stretch and so the worst phase for the detector. It finds by bisection, within 1%, the slowest slip at N = 8 and 50% duty at which lock never rises. Each delay is the cell's at one corner, run with the PFD latency that makes up and dn clear when the cell's bench found them clear at that corner.

| Ring | Delay 654 ps (ff) | Delay 787 ps (tt) | Delay 931 ps (ss) |
|---|---|---|---|
| window | 295 ps | 329 ps | 346 ps |
| slow, fb lagging | 1 in 17,309 | 1 in 15,538 | 1 in 14,722 |
| fast, fb leading | 1 in 17,309 | 1 in 15,399 | 1 in 14,722 |

A ring slipping once in 17,466, 15,679 (slow) or 15,538 (fast) and 14,855 cycles raised lock at the three delays. The figures follow 512 samples divided by the window's share of a cycle, and the two signs now agree within the 1% of the bisection.

The same run holds the duty from 10 to 90% in steps of 5%. At each duty, at 787 ps, the cold start at N = 8 locks with the band rule met, and the slow and fast rings slipping once in 1,000 and 10,000 cycles meet their bench cases. The plant's logic has no flop delays, so the run shows that the window does not depend on the duty. In the circuit the duty is bounded by the retiming of up instead. The falling clk edge must follow reference_delayed's rise by the capture flop's clock-to-output and the retiming flop's setup, and the rising edge must follow the falling one by a flop's delay and setup. The flow's timing checks hold both at 45 to 55% duty, with 3.17 ns and 2.88 ns to spare at the slow corner (Control logic flow, section Results). The capture of dn passes a synchroniser and sets no bound on the duty.

## Verification

`bash benches/logic/reset.sh` builds the reset test in Icarus into `build/logic/` and prints `reset_unknowns`. The test drives reset from an unknown level, then checks every output, preset_high and preset_low among them, and reg_rdata at all four addresses, for x or z in reset, after release and after writes of several values to every address. It also checks every 250 cycles while the sequence runs to its deadline. All of this is done once with fb and the PFD outputs idle and once with them toggling. reference_delayed follows clk and feedback_delayed follows fb 0.787 ns later throughout. While they toggle, fb runs at 9.3 ns, at 8 ns with preset_high set and at 10.6 ns with preset_low set, so the gain calibration passes on either side. fb runs above the target at vpreset, so the search keeps band 7, the calibration counts at the lower level, and the run goes on through the release to the deadline. The run of `bash benches/logic/reset.sh` on commit 0595fd0 printed `reset_unknowns = 0`. Copies of the logic with the reset value of band, icp or preset_high removed gave 18, 12 and 3 before reference_delayed was added, and they were not made again.

The logic passes `verilator --lint-only -Wall` with no warning, and Yosys synthesis (`read_slang`, `synth -top nepsync_ctrl`, `check -assert`) with no problem and no latch, in 209 flops (commit 3188bc2). The self-checking bench that closes the loop around the model is described in the notes on the loop model (Loop model, section Logic bench). Its plant drives reference_delayed as the reference and feedback_delayed as fb at the PFD's input, each delayed by the cell's delay, at a reference duty of 50% unless a case sets another. The PFD raises up and dn a latency after their input edges and clears them the plant's reset pulse of 200 ps after the later one. The delay and the latency are 787 and 258 ps, the cell's tt figures, unless a case sets the ff pair of 654 and 159 ps or the ss pair of 931 and 385 ps. The latency is the clear time of the cell's bench less that reset pulse, so the plant's window is the circuit's at each corner. The divider bench at tt gives a reset pulse of 195.25 ps (`signoff sim signoff/nepsync.toml divider --corner tt`, run folder `build/signoff/nepsync.sim.divider/spec`), so the PFD's own latency there is about 263 ps, and the plant's is 5 ps shorter because its pulse is 5 ps longer. ss and ff were not run for this.

The lock detector's cases are these, all at N = 8 on the tt plant.

| Case | Pass when |
|---|---|
| cold start at every N and tuning table, at 45 and 55% duty and the ff and ss delays | lock with the band rule met and vctrl in the window |
| slow ring slipping once in 1,000 cycles, 45 and 55% duty, the ff, tt and ss delays | lock never rises, cal_fail with hold within 800 cycles of the release |
| slow ring slipping once in 10,000 cycles, the same duties and delays | lock may rise, and cal_fail with hold follows within 800 cycles of the release or of the last loss |
| fast ring slipping once in 1,000 and in 10,000 cycles, the same duties and delays | as for the slow ring at the same slip |
| ring pinned at 784 MHz after the deadline | lock drops and cal_fail with hold follows 800 cycles later |
| reference stepped by 2 ns after the deadline | lock drops, returns within 800 cycles, and neither cal_fail nor hold follows |

The bench keeps a list of cases that fail and stay in. It prints them as MISSED and counts them as misses, neither failures nor passes. It held the fast ring slipping once in 1,000 cycles at 45 and 55% duty until dn was captured at feedback_delayed, and those two cases are in the bench at every delay. It now holds six cases of the counted gain (below). The run by `signoff sim signoff/nepsync.toml logic` on commit 913476a gave 0 failures, 6 misses and 217 cases, with `reset_unknowns = 0`, and logic_bench, logic_cases and logic_reset met.

| Case | Result |
|---|---|
| slow ring, 1 in 1,000 and 1 in 10,000, every duty and delay | lock low, cal_fail 8.00 us after the release |
| fast ring, 1 in 1,000 and 1 in 10,000, every duty and delay | lock low, cal_fail 8.00 us after the release |
| ring pinned at 784 MHz after the deadline | lock dropped after 0.08 us, cal_fail 8.00 us after the loss |
| reference stepped by 2 ns | lock dropped after 0.09 us and returned 5.34 us later, no cal_fail |

The gain calibration's cases check the side on every table and N. A gain code case passes when one side level was raised once, only while hold was, the side follows the rule from the band's frequency at vpreset (either side where the band lies within a count of the target), the difference lies within two counts of the table's and the code follows from it. A counted gain case passes when the gain that the logic counted, difference x N / (256 x 10 ns x 0.11 vdd), lies within 20% of the table's gain at the lock point. Two override cases write the band that the rule gives at the first N of the tt table whose lock point lies below vpreset (band 2 at N = 6) and above it (band 4 at N = 5), and pass when the side and the code follow the rule and the release comes at least 32 cycles after the side level falls.

The tables are those of the ring with the forced control path (`make tables` on commit c4f73e1).

| Table | Lock points below vpreset, counted over the table's gain | Lock points above vpreset |
|---|---|---|
| tt | N = 5 to 8: 1.02, 1.14, 1.15, 0.99 | none |
| ss | N = 5, 6, 8: 0.79, 0.77, 0.92 | N = 7: 0.82 |
| ff | N = 5, 6: 1.11, 1.09 | N = 7, 8: 1.21, 1.21 |
| ff, 125 C, 1.71 V | N = 5, 7: 1.03, 0.94 | N = 6, 8: 1.31, 0.79 |
| ss, -40 C | N = 5, 6, 8: 0.95, 0.84, 0.97 | N = 7: 0.84 |

Six cases miss and are listed. At ss for N = 5 and 6 the lock points at 0.652 and 0.634 V lie just above the lower level, where the ring is steeper than over the step, and the count reads 0.79 and 0.77 of their gain. At ff for N = 7 and 8 and at ff, 125 C and 1.71 V for N = 6 the lock points lie 10 to 20 mV above vpreset, where the band's count at vpreset still reaches the target within a count, so the lower side is counted and reads the steeper ring below vpreset, 1.21 and 1.31 times the gain. At ff, 125 C and 1.71 V for N = 8 the upper level reads the flatter part above the lock point at 0.836 V, 0.79 of its gain. On the tables of the cell before, three other cases missed for the same causes, and those pass now.

The same bench on a copy with the planted fault search_comparison, the search's comparison turned round, gave 139 failures before the count on the lock point's side, and 179 with it (the logic bench built on a patched copy of the logic of commit 0595fd0). The logic's place and route, its constraints and its timing are in the notes Control logic flow.
