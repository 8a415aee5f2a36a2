Design review
=============

The plan was reviewed before any design work by reviewers who were given only the requirements and the
plan. Each finding below was worked through with the plan's numbers and the kit's, and the plan carries
its fix. The last column names the bench, row or run that covers the finding. Where that part is not
built yet, the table says so and the part stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - The range budget missed both ends. At ss, band 0 at 1.25 V reached only 798 MHz, and at ff,
       band 7 at 0.45 V stayed above 500 MHz. The MIM's high corner lengthens the band steps at ss,
       which the overlap budget ignored.
     - high
     - The typical tuning must span 360 MHz or less to 1220 MHz or more, and each band must tune by
       a ratio of at least 1.32 over the control window.
     - Ring bench rows range_low, range_high and band_overlap at every corner. The crossing runs of
       the ring bench are not run yet and are listed as pending.
   * - DR-2
     - A search that keeps the slowest band reaching the target at vpreset can leave the lock point
       below the window, and band 0 was never counted.
     - high
     - After the binary search the logic counts band b+1 (or band 0) too and keeps the band whose
       count is nearer the target.
     - Logic bench cases that sweep the target across one band step at every tuning table (tt, ss,
       ff and two crossings), checking the chosen band, lock and vctrl at lock within 0.45 to 1.25 V,
       and the model's cold start at every N.
   * - DR-3
     - Bandwidth and phase margin did not close, because the filter resistor moves by x0.83 to x1.21
       over the corners while the pump current did not follow it.
     - high
     - The pump's unit current is set by a res_high_po of the filter's type, so Icp R tracks the
       supply. R is 12 kOhm, C1 30 pF and C2 1.0 pF.
     - Pump match bench figure icp_r_v at every corner and at the crossings (0.290 to 0.295 vdd), and
       the model rows bandwidth_low, bandwidth_high and phase_margin at every corner.
   * - DR-4
     - A 32-cycle count within one of 32 asserted lock on a loop slipping a cycle every 400 reference
       cycles.
     - high
     - Lock needs a 128-cycle count within one and 512 clean PFD samples in a row. The plan's 256
       let the first clean run after release through, which lasts up to a whole slip period.
     - Logic bench cases with the ring pinned at 798 MHz for N = 8 and at 620 MHz for N = 6: lock
       never rises and cal_fail is set.
   * - DR-5
     - cal_fail was judged at vpreset, and a dead fb hung the count handshake.
     - high
     - cal_fail is set when lock has not come 8 us after release, and every count has a time-out.
     - Logic bench cases with fb held low and with band 0 topping out at 790 MHz for N = 8, both
       ending in cal_fail within 20 us. cal_fail is judged at the deadline, so a slipping loop that
       qualifies for lock once still fails.
   * - DR-6
     - The taps read node a2p, two uncoupled stages behind the coupled node, so a 1% current
       difference between rings moved the taps 3.1 ps apart unseen by the model.
     - medium
     - The tap buffer reads the coupled node. Under mismatch the four a0n nodes sat up to 19 ps
       apart behind the drop across their coupling gates, so the buffer reads the spine side of the
       gate, where nothing but the wire lies between the taps.
     - Array bench at every corner under mismatch (row skew), and its detuned case with one ring's
       current raised by 2%, held at 20 ps by the project's row skew_detuned.
   * - DR-7
     - In the one-oscillator baseline the disabled rings' keepers still latched a0n, so the far taps
       could stay static.
     - medium
     - The enable also cuts the keeper that drives a0n.
     - Array bench baseline (ring_en = 0001), which checks that all four taps toggle before it prints
       single_skew_ps.
   * - DR-8
     - The band search started before vctrl reached vpreset, because the 10 uA bias needed 2.6 us to
       charge the filter.
     - medium
     - vpreset is driven by a second pump_buffer that sources at least 100 uA, and the first count
       waits 200 reference cycles.
     - Preset bench at every corner, held at 20 mV by the project's row preset_error.
   * - DR-9
     - CI missed its 30-minute aim with the whole characterisation ahead of the loop run.
     - medium
     - The loop bench runs only what its comparison needs, the baseline runs only without mismatch,
       and the loop bench has a 40-minute limit.
     - The wall time of the whole CI run, recorded in the README.

Second review
-------------

These cases were found by reading the plan, with nothing simulated. Each was checked against the design
as it stands.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-10
     - N resets to 8 and the sequence starts on its own at reset release. A later write of N = 5
       changes the divider and the pump code but not the band, so vctrl runs to the end of the window.
       A reset returns N to 8 and searches for the wrong band again. Recovery from cal_fail or a lost
       lock has the same gap.
     - high
     - A write to N, to the band override or to a restart bit asserts hold and reruns the preset and
       the band search with the registers kept. This rule is part of the logic's description.
     - Logic bench cases that write N while locked, restart after cal_fail and reset during the
       search.
   * - DR-11
     - The band is chosen once at start-up. With vctrl allowed to lock 40 mV from the window's end,
       a chip that starts cold at high supply and then warms at low supply leaves the window, where
       the pump is no longer matched.
     - high
     - The held band must absorb the drift from one temperature and supply extreme to the other,
       through the band overlap.
     - The ring bench was run once by hand at tt process, at -40 C and 1.89 V and at 125 C and
       1.71 V. For N = 5 to 8, the band chosen at either extreme keeps vctrl within 0.63 to 1.04 V at
       the other, because adjacent bands overlap by 38% or more. The case did not fail there. The ss
       and ff processes were not run then. The drift sweep (``make sweep-drift``) now covers every
       corner and N, and on commit ac54653 every case held (DR-36).
   * - DR-12
     - All four rings take their fixed current from one bias line, whose noise is common to every
       ring and is not reduced by the coupling. Counted as ring noise it would wrongly get the array's
       6 dB reduction.
     - medium
     - The rings' bias line is low-pass filtered inside the bias cell, below the loop bandwidth, and
       its settling counts in the start-up time. The model must carry bias noise as a term common to
       all rings, without the array reduction.
     - The model carries the bias line as one term common to all rings, with no array reduction,
       and prints it in its jitter breakdown. Since DR-18 the ring takes no current from that line
       (its sensitivity is zero within the model bench's numerics), so the term is nil.

Review of the first loop
------------------------

The first loop on transistors was read again with its netlists, benches and CI figures, with hand
calculation and short runs. Each case below names the run that now covers it. "The sign-off run" is
``signoff run signoff/nepsync.toml`` within ``.ci/run`` on a clean clone, whose figures the README
lists.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-13
     - Kv at the lock point was 364, 294 and 631 MHz/V at tt, ss and ff, and fell from about 700 to
       290 MHz/V across one band, so the bandwidth ran from 2.8 to 7.4 MHz and the margin fell to
       48 degrees.
     - high
     - Every band now tunes by the same ratio, through switched resistor legs of a degenerated
       native follower, and the control path's lag was cut from 25 to 70 ns to 3.0 to 3.8 ns. The
       gain still grows with frequency, so the logic measures it. With hold high it counts the chosen
       band over 256 cycles at 0.583 vdd and at 0.473 vdd and sets icp = round(3 x 200 / difference),
       which is k N scaled by the nominal over the measured gain. C2 fell from 1.0 to 0.5 pF, since
       the ring's lag and the sampling delay took the margin to 58.8 degrees at the old pole.
     - Model rows bandwidth_low, bandwidth_high and phase_margin at every corner in the sign-off run,
       with the code that the Verilated logic chose in each cold start. Bandwidth 2.46 to 2.69, 2.40
       to 2.68 and 2.50 to 2.71 MHz and margin 66.6, 66.6 and 65.1 degrees at tt, ss and ff, each
       more than 10% inside its limits. Logic bench cases for the code at every table and N.
   * - DR-14
     - range_high was 896 MHz at ss on the schematic, and an extracted ring runs at 0.45 to 0.8 of
       it.
     - high
     - The ring's wire loads are those of a 12 um stage pitch (6 to 14 fF a node), stages 1 to 3 are
       three times larger and stage 0 one and a half times. Band 0 at 1.25 V at ss reaches
       972 MHz on the schematic, short of the 1000 MHz budget, which stands in ``signoff/pending`` as
       ring_range_budget until the drawn ring's extraction.
     - Ring bench rows at every corner in the sign-off run. On the schematic range_high was 1140.3, 972.7
       and 1405.8 MHz at tt, ss and ff, and band 0 at ss 27 MHz short of the 1000 MHz budget. The drawn
       ring, with resistor units shortened from 32.3 to 28 um, gives 982.7, 805.5 and 1188.3 MHz
       extracted, so the budget proved right and ss keeps only 0.7% (ring_range_budget in
       ``signoff/pending``).
   * - DR-15
     - The loop bench started at its own lock voltage with hold low and reported the settling tail of
       the filter's zero as static phase error.
     - high
     - The loop bench starts in the preset state: the band chosen from counts at vpreset, vctrl and
       C1 held at vpreset, hold released by kit inverters with the reference about 300 ps off. The
       whole run to settled would exceed 30 minutes a corner, so the specification's two runs serve:
       the settling run on the behavioural oscillator and divider fitted to the model bench's tuning
       at that corner, and cycles of the whole transistor PLL started in lock, which show the count
       and a correction of the right sign. Static phase error is read only where it moved less than
       2 ps over twenty cycles, and the bench fails outside 0.45 to 1.25 V.
     - Loop bench rows lock_every_corner, lock_start, static_phase_error and model_agreement in the
       sign-off run. Static phase error 16.7, 0.4 and 17.1 ps after it settled, start error 280 to 283 ps, and the step on transistors within 8.4, 14.8 and 6.0% of the model.
   * - DR-16
     - preset_error compared vctrl with vpreset through closed gates and could not fail.
     - high
     - The bench judges vctrl against its designed 0.473 vdd and prints the bias current, held by the
       project rows bias_current_low and bias_current_high (8.5 to 12.5 uA).
     - Preset bench at every corner in the sign-off run, and by hand at ss and -40 C (0.29 mV,
       6.81 uA; the current row is not held at the crossings, see the datasheet).
   * - DR-17
     - The spur bench aligned ref and fb by construction and read 11 dB low.
     - medium
     - The pump bench closes the loop around the behavioural oscillator and divider fitted to its own
       ring search, releases hold and reads the spur from the control voltage 0.4 to 0.6 us later.
     - Spur row at every corner in the sign-off run. -87.2, -82.1 and -83.2 dBc at tt, ss and ff.
   * - DR-18
     - The rings' bias line moved the frequency twice as hard as vctrl, an estimated 2.2 to 2.5 ps
       rms common to all rings.
     - medium
     - The ring's current is the V-to-I's alone, and the bias line only holds an idle spine low.
       The model still carries the line as a common term.
     - Model jitter row with its breakdown by source in the sign-off run. The bias line adds nothing; the ring term dominates the 11.8, 9.6 and 15.7 ps estimates, and the jitter row stands in ``signoff/pending``.
   * - DR-19
     - The one-oscillator baseline ran near 310 MHz.
     - medium
     - One oscillator at 800 MHz drives the whole spine through a driver of the four coupling paths'
       total drive, an inverter of 32 and 64 um at its last stage (``benches/sweeps/single.sp``). CI's
       baseline row runs ring 0 alone in band 7 at 0.85 V, where it still swings the spine.
     - ``make sweep-single`` on commit 0c1ea11: 30.25, 50.95 and 19.36 ps at tt, ss and ff against
       0.06, 0.11 and 0.05 ps for the coupled rings without mismatch and a worst of 7.20, 9.26 and 5.81 ps
       over 50 mismatch samples (Datasheet, section Sweeps).
   * - DR-20
     - CI took 29 minutes on 8 cores before the model, logic and faults.
     - high
     - One search fragment (``benches/search.sp``) serves the array and pump benches, the detuned
       array is the array deck with a parameter, the array's lane loads are one real clkbuf_16 and
       capacitance, and the faults aim at the pump match, the logic and the model. The block
       measurements run four at a time.
     - The README records the sign-off run's wall and CPU time, 685 s and 66 CPU-minutes on 8 cores.
   * - DR-21
     - At ff, 125 C and 1.71 V the slowest band at 0.45 V ran at 507 MHz.
     - high
     - The ring has no fixed current from the bias, whose rise with temperature set that floor.
     - The ring bench at the crossings, recorded in the datasheet. Before the control-path change the ring gave 494.3 MHz there. The present ring starts in a fast mode in band 7 at 0.45 V at that crossing (834.7 MHz), listed in ``signoff/pending``.

Review of the drawn ring
------------------------

The landed project with the drawn ring was read again with its netlists, benches, logic and model
code, CI's figures from a clean clone, and the loop's waveform at ss. Each case below names the run
that now covers it, or the ring's second revision where that is the covering work. "signoff sim" is
one bench at one corner run alone; "the sign-off run" is ``signoff run signoff/nepsync.toml`` within
``.ci/run`` on a clean clone, whose figures the README lists.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-22
     - The extracted ring tops out at 805.6 MHz at ss and at 765.6 MHz at ss, -40 C and 1.71 V, where
       N = 8 cannot lock. On a fresh mismatch seed 4 of 8 samples at ss found no band at 800 MHz. The
       drawn nodes carry 14 to 28 fF of wiring against 6 to 14 fF estimated, in a cell of 190.7 by
       74.2 um that is mostly starving devices.
     - high
     - A compact second ring whose band 0 at 1.25 V reaches at least 880 MHz on the extracted cell at
       ss at 125 C and at -40 C, and whose lowest band at 0.45 V stays at or below 450 MHz at ff at
       -40 C and at 125 C and 1.71 V, with every band oscillating over the whole window there.
     - The second ring, drawn as its third cell (commit f790990). Band 0 at 1.25 V reaches 853.8 MHz
       at ss and 847.0 MHz at ss and -40 C on the extracted cell, short of 880 MHz after three drawn
       attempts (ring_range_budget in ``signoff/pending``), and band 7 at 0.45 V gives 380.2 MHz at ff,
       125 C and 1.71 V with every band oscillating. Every mismatch sample finds a band at 800 MHz, the
       worst skew being 6.12, 7.50 and 4.99 ps at tt, ss and ff (array bench by ``signoff sim``). The
       cell of the forced control path (commit b9771d9) reaches 947.7 MHz at ss and 975.0 MHz at ss and
       -40 C, and ring_range_budget left ``signoff/pending``.
   * - DR-23
     - The specification's ring has a 3-bit capacitor band, and the drawn ring bands by V-to-I
       resistor legs. The reason for that departure, the capacitor band's 4.5 to 1 gain spread, went
       when the logic began to calibrate the pump code by counting. At ff, 125 C and 1.71 V band 7 does
       not start at 0.45 and 0.65 V, since its current falls with the band.
     - high
     - A 3-bit switched capacitor band on the ring nodes with the control current kept high in every
       band, the gain calibration carrying the gain spread.
     - The second ring's 3-bit band of MIM units on every ring node, with the logic's gain count and a
       pump gain of 2 carrying the spread (bandwidth 1.73 to 3.74 MHz over N and the corners, model bench
       by ``signoff sim`` on commit 0c1ea11). Every band starts at every crossing (Datasheet, section
       Crossings). The margin at ss stands in ``signoff/pending`` (DR-31).
   * - DR-24
     - One ring's estimated phase noise is -82.9 dBc/Hz at 1 MHz at tt from about 5 mW at 800 MHz, a
       figure of merit near -135 dBc/Hz and about 31 dB above the thermal limit of a ring of that
       power. 91% of it is the starving references, small diode units mirrored up to 20 times onto
       lines that move every stage at once.
     - high
     - Starve lightly, set the range by the capacitor band, enlarge and degenerate the references,
       keep mirror ratios low and use twice the minimum length where speed allows.
     - The second ring's figure of merit is -145.25, -148.19 and -142.87 dBc/Hz at 1 MHz at tt, ss and
       ff, and the jitter estimate 4.10, 3.34 and 4.09 ps, within 8 ps and the 6 ps stretch (model bench
       by ``signoff sim`` on commit 0c1ea11). The aim of -150 dBc/Hz is not reached; the nstarve diode's
       flicker noise leads (Design failures, section Second ring).
   * - DR-25
     - The jitter estimate ran low. The model bench measured ring noise at 100 kHz and 1 MHz only and
       carried their slope, -23.2 dB/dec at tt, to 50 MHz, where a ring falls at 20 dB/dec. It also
       scaled ring noise by 20 log(f / 800 MHz), which holds only where a band changes the load and
       not the current.
     - high
     - The model bench gives the ring's noise at 100 kHz, 1, 10 and 50 MHz from the same .noise runs
       and the ring's own power at every tuning point. The model joins the offsets log-log, falls at
       20 dB/dec past 50 MHz and moves the noise to each N's lock point at the ring's figure of merit,
       since the bands switch the current. It prints the figure of merit at 1 MHz as ring_fom_dbc.
     - Model bench at every corner, with the noise-by-source output. In the sign-off run the jitter
       rose from 8.07, 7.10 and 9.63 ps to 11.45, 8.79 and 14.04 ps at tt, ss and ff, worst at N = 5,
       with a figure of merit of -134.0, -136.8 and -131.4 dBc/Hz. On the second ring the row is met
       (DR-24).
   * - DR-26
     - Power in lock at 800 MHz was 22.80 mW at tt against 20 mW, with no breakdown by block.
     - high
     - Each ring, the tap and feedback buffers, the divider, the PFD, pump and filter with the lock
       detector's delays, and the bias have their own supply pin in ``pll_supplies``, which ``pll``
       ties to one vdd. The loop bench reads each through its own bench supply and gives the spine's
       share as vdd f C V. The cut to 18 mW is the ring's second revision.
     - The power row with its breakdown beside it in the loop bench. In the sign-off run 22.85 mW
       at tt, four rings of 4.99 mW (0.71 mW of it on the spine), buffers 1.96 mW, divider 0.17 mW,
       PFD, pump, filter and delays 0.45 mW, bias 0.29 mW. On the second ring 18.26 mW at tt, four
       rings of 3.85 mW, buffers 1.95 mW (loop bench by ``signoff sim`` on commit 0c1ea11).
   * - DR-27
     - At ss the loop dithered from cycle to cycle between about +12 and -28 ps and never met its
       ten-cycle settling test, whose message reported 12 us for a run of 6 us. The spur bench took
       its pump code from a straight-line gain, 46 at ss where the logic chooses about 30.
     - high
     - The dither came from the simulator's steps of up to 200 ps in the settling run, which left
       each pump pulse a different charge on vctrl. Runs of the same 4 us at ss with steps of 100,
       50, 20 and 10 ps gave 1 to 3 ps, 33 ps, none and none, and the 20 and 10 ps runs agreed
       within 0.1 ps. The settling run holds its steps to 20 ps, judges settling on 100-cycle means,
       stops once settled, and prints its length and its dither, the spread of the PFD error over
       the last 100 cycles. The pump bench runs the logic's start-up in the model on one ring's
       settled tuning at the two preset levels (``nepmodel start``) and uses that code.
     - Loop bench at every corner with the project row loop_dither (4 ps), and the pump bench at
       every corner. In the sign-off run the settling run at ss stopped at 5.26 us with a dither of
       0.25 ps and a lock error of 0.2 ps, and the pump bench chose code 32 there with a spur of
       -83.7 dBc.
   * - DR-28
     - The lock detector counted a sample clean when up and dn were both low at the falling
       reference edge, a window of about 4.8 ns. A loop slipping one cycle in 1,000 raised lock for
       up to 1.19 us, and one slipping one in 10,000 held it through the deadline, so cal_fail never
       came. With up and dn both sampled a delay after the reference, a leading fb still read clean,
       and a ring too fast slipping once in 1,000 raised lock four times for up to 4.57 us.
     - high
     - up is sampled at reference_delayed and dn at feedback_delayed, the reference and fb each
       through an instance of the leaf cell lock_delay (787, 931 and 654 ps at tt, ss and ff), dn
       through a two-flop synchroniser. The cell's delay is a poly resistor into a half-size copy of
       the PFD's reset inverter, so the window from up and dn clearing to the sampling edge stays at
       295 to 346 ps over the corners. After the deadline a lock lost for 800 cycles sets cal_fail
       with hold.
     - The lock_delay bench at every corner with the rows lock_delay_low, lock_delay_high and
       lock_delay_window. Logic bench cases of a slow and a fast ring slipping one cycle in 1,000 and
       in 10,000 at 45 and 55% duty and at the cell's ff, tt and ss delays, all with lock low and
       cal_fail at the deadline. The bench's scan gives the slowest slip that never raises lock,
       one in 17,309, 15,399 and 14,722 cycles at those delays, and holds from 10 to 90% duty.
       The routed logic captures up and dn inside the narrowest window of 295 ps with 0.033 ns of
       setup slack at the slow corner (flow bench, ``signoff sim`` on commit 3694edb).
   * - DR-29
     - Static phase error came from the settling run on the behavioural oscillator.
     - medium
     - static_phase_error is the size of the mean PFD error over 100 cycles of a transistor run
       with the four extracted rings, started in lock with its reference in phase with fb, after 10
       cycles to settle at ss, beside the settling run and the step run. lock_drift_ps gives the
       difference of the means of the two halves of the 100 cycles. At the other corners the mean is
       taken over the cycles before the step and says so. The settling run's figure is
       settle_static_phase_ps.
     - static_phase_error at ss, 9.5 ps in the sign-off run on the first ring, against 0.14 ps from
       the settling run; 15.9 ps on the second ring with 0.53 ps between the halves, against 10.8 ps
       from the settling run (CI runs of commits c73cdf2 and 8b340a1).
   * - DR-30
     - A clean clone of the landed project ran CI in 43 minutes and 270 CPU-minutes on another 8-core
       machine, against the README's 1125 s and 104 CPU-minutes, with the loop bench at tt taking 27
       minutes, the model bench about 14 minutes a corner, and the filter fault rerunning the model
       bench at three corners.
     - high
     - The model bench runs what the model needs (tuning runs sized by each band's period, one ring
       kicked 16 times a node from 15 ns, the bias gain and the ring's power in a shorter lag run, no
       coupling run). The array's search counts only the two bands that decide the logic's choice,
       pauses each count before its fourth rise, reaches its operating point by fixed gmin steps and
       reads skew over 10 cycles. The pump bench's loop deck no longer carries a disabled ring. The
       settling run is never doubled, and the step run ends ten cycles past the model's peak.
     - Met. On this project's machine an earlier landing ran CI in 1080 s and 98.9 CPU-minutes,
       commit 32ea6b3 in 2076 s and 111.3 CPU-minutes, and commit bdb7c75, with the second ring, the
       flow bench, the settling run's approach, the joined lane loads and the lock run at ss beside the
       step run, in 2484 s and 177.4 CPU-minutes. Commit c73cdf2, with the lock run at ss started
       before the settling run, the second free run continued from the first's state, the array's search
       and operating point mended for the second ring and the model bench's kicks in two runs, ran CI
       in 1480 s and 142.9 CPU-minutes, and commit 8b340a1 in 1222 s and 111.7 CPU-minutes, within 30
       minutes but at 1.13 times the last landing's CPU time. A clean clone of commit eebca62 ran CI in
       1145 s and 103.5 CPU-minutes on another 8-core machine. With the forced control path, commit
       cd5f423 ran CI in 1722 s and 163.8 CPU-minutes on this project's machine, within the aim of 30
       minutes and about 200 CPU-minutes, and ci_time left ``signoff/pending``.
   * - DR-31
     - On the second ring the model's lag run ended 30 ns after the control step, before the ring had
       answered, and took the unfinished rise for a lag of 35.4 ns at ss. Run for 60 ns the ring answers
       after about 4 ns and settles with 9.1, 11.9 and 7.4 ns at tt, ss and ff, against 3 to 4 ns for
       the first ring, and the gain below vpreset is steeper than between the two preset levels that the
       gain count measures. With a pump gain of 3 the bandwidth reached 5.25 MHz at ss with a margin of
       40.3 degrees.
     - high
     - The lag run lasts 80 ns. The pump gain at reset was 2, and is 3 on the forced control path. The logic counts the gain on the lock
       point's side of vpreset, at 0.363 vdd where the band's count at vpreset reached the target and at
       0.583 vdd otherwise. An nstarve line that settles faster is the next step.
     - Model bench at every corner by ``signoff sim`` on commit 0c1ea11: bandwidth 1.73 to 3.74 MHz,
       margin 60.4, 51.6 and 61.0 degrees at tt, ss and ff. On commit 0595fd0, with the count on the
       lock point's side: margin 62.0, 61.1 and 60.15 degrees, bandwidth 1.24 to 2.30 MHz, and
       bandwidth_low at tt and ss missed. With the forced control path and the pump gain of 3 again
       (DR-34, DR-35) every row holds in the sign-off run of commit cd5f423. Logic bench counted gain
       cases.
   * - DR-32
     - The search kept the nearer of two bands at vpreset, and at ss for N = 7 the nearer, band 1, topped
       out at 692.0 MHz, so the model's cold start ended in cal_fail. The second ring tunes about three
       times as far below vpreset as above it.
     - high
     - The logic weighs the slower band's distance four times, and the array, pump and loop benches and
       the logic bench's rule do the same.
     - Model bench cold start at N = 5 to 8 at every corner (17.20 to 18.01 us, commit 0c1ea11), the
       logic bench (196 cases) and the search_comparison fault.
   * - DR-33
     - The flow timed fb at 250 MHz, from the first ring's fastest band, while the second ring's band 0
       at 1.25 V at ff gives 1452.8 MHz, 291 MHz over N = 5.
     - medium
     - fb and its delayed copy are timed at 3.4 ns. The fb counter, mapped for area, missed that by
       0.10 ns at the slow corner, so the block is mapped for speed.
     - Flow bench by ``signoff sim`` on commit ea55333: no violation, setup slack 0.033 ns, hold slack
       0.089 ns.

Review of the second ring
-------------------------

The landed second ring was read again with its netlist and tuning tables, the model bench's lag, gain
count and noise method, the logic's calibration and the plots, with CI's figures from a clean clone. The
model bench runs below are ``signoff sim signoff/nepsync.toml model`` at each corner on commit c4f73e1,
with ``--at temp=-40`` at ss and ``--at temp=125 --at vdd=1.71`` at ff for the two crossings.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-34
     - The phase margin at ss was 51.6 degrees at N = 7 and 53.5 at N = 6 against 55. The ring's
       control path lagged 9.1, 11.9 and 7.4 ns at tt, ss and ff, about 16 degrees at the 3.7 MHz
       bandwidth of ss: the nstarve line carried about 1.9 pF of starving gates behind a diode of about
       3.8 kOhm, and the pstarve line 3.8 pF. The lag was measured at the 800 MHz lock point only and
       applied at every N.
     - high
     - A folded amplifier with a native input pair drives the nstarve line itself and senses it through
       a replica, so the line settles with the amplifier's loop, and the pstarve line is tied to vss
       (Design failures, section Control path). The model bench measures the lag at each N's lock point
       and the model uses it.
     - Model bench: lag 1.74 to 1.84, 2.79 to 2.95 and 1.11 to 1.18 ns at tt, ss and ff over N = 5 to 8,
       2.07 ns at ss and -40 C and 2.33 to 2.40 ns at ff, 125 C and 1.71 V; least margin 68.3, 65.2 and
       65.9 degrees, and 67.0 and 65.8 at the crossings.
   * - DR-35
     - The gain count read the ring between vpreset and 0.583 vdd while the search put lock points on
       both sides and the tuning was curved, so at ss for N = 7 the lock point had 2.3 times the counted
       gain and the bandwidth reached 3.74 MHz. At ss and -40 C N = 8 had 1.19 MHz.
     - high
     - The bias cell gives a lower preset level at 0.363 vdd, and the logic counts on the lock point's
       side of vpreset, the side its band's count at vpreset shows. The pump gain at reset is 3 for the
       new ring's codes.
     - Model bench: bandwidth 2.22 to 2.59, 2.74 to 3.31 and 2.05 to 2.33 MHz at tt, ss and ff, 2.48 to
       3.12 MHz at ss and -40 C and 2.00 to 3.39 MHz at ff, 125 C and 1.71 V, a spread of 1.70. The
       counted gain lies within 0.73 to 1.25 of the gain at the lock point, outside 20% where the tuning
       bends between the side level and the lock point; the logic bench lists those six table cases as
       misses, and the item stands in ``signoff/pending`` as gain_count_agreement.
   * - DR-36
     - Band 0 at 0.45 V ran at 426.9 MHz at ss and -40 C and 636.7 MHz at 125 C, 49% more, since the
       native follower's threshold set the current at the bottom of the window, and a band held from
       -40 C at ss for N = 6 lost lock near 89 C.
     - high
     - The ring current is vctrl over a force resistor of n diffusion with a poly head, with no
       threshold in series, and the diffusion's rise with temperature offsets the ring's own speed-up.
     - Ring bench with ``--at temp`` on commit b9771d9: the largest move of band 0 or 7 at either end
       of the window from -40 to 125 C is 7.1, 6.7 and 6.1% at tt, ss and ff. Drift sweep
       (``make sweep-drift`` on commit ac54653): every one of 36 cases held at every corner and N, from
       either end of the range and from -40 C and 1.89 V, vctrl at least 55.9 mV inside the window.
   * - DR-37
     - The jitter estimate summed a ring's eight stage nodes in power, each held-node deck carrying the
       noise of the starving lines, which move every stage together.
     - high
     - The held-node decks hold the starving lines quiet, and each ring's line noise is one term, the
       line's .noise times the ring's frequency gain to the line from a 5 mV step, less 6 dB for four
       rings with lines of their own.
     - Model bench: jitter 5.75, 5.44 and 5.92 ps at tt, ss and ff, 4.88 ps at ss and -40 C and 5.31 ps
       at ff, 125 C and 1.71 V, with the lines as their own source in the noise by source and its plot.
