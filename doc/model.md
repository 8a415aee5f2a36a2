# Loop model

The loop model, `build/model/nepmodel`, is an event-driven simulator of the PLL built around the Verilated control logic nepsync_ctrl. The logic runs cycle by cycle on the reference clock and drives the plant through its outputs (band, ring enables, hold, preset_high, N and the pump code), while the plant answers with fb, up and dn. The model also reads the difference of the two gain counts that the logic keeps, which no port carries, through a Verilator configuration file (`model/public.vlt`) that makes that one register public. The model gives the bandwidth, phase margin, random jitter estimate and cold-start lock time, and it is the plant of the logic bench. Its parameters come from the block benches at the same corner, through the parameter file that the bench `model` writes.

## Events

Time advances from one event to the next. The events are the reference edges (the rising edge sets up and clocks the logic, the delayed reference and fb edges clock the logic's capture of up and dn), the divider's output edges, and the end of each pump pulse. Between two events the pump current is constant, so the filter, the rings' control voltage and the oscillator phase are advanced exactly.

The PFD is tristate. A reference edge sets up and an fb edge sets dn, delayed so that up rises `pfd_delay_ps` after dn for simultaneous inputs, and once both are set they clear together `pfd_reset_ps` later. Edges that arrive while the reset is on are lost, as in the flip-flops. The pump sources the up current of the code `icp` while up is set and sinks the down current while dn is set, both taken from the `pump_ua` table and interpolated linearly in the code. While hold is asserted the pump is parked and the filter sits at `vpreset_v`, or at `vpreset_high_v` or `vpreset_low_v` while preset_high or preset_low is set as well. The pump's branches are taken to need 0.25 V from either rail, an assumed figure. When vctrl reaches that limit it is held there, and C1 charges towards it through R until the pump's current falls below what C1 draws.

## Filter

The filter is R in series with C1 from vctrl to ground, with C2 across both. For a constant current I from a state (vctrl, vc1), the charge Q = C1 vc1 + C2 vctrl grows as I t, and the drop across R, d = vctrl - vc1, relaxes to its final value with

$$\tau = R \frac{C_1 C_2}{C_1 + C_2}, \qquad d(t) = d_\infty + (d_0 - d_\infty)\, e^{-t/\tau}, \qquad d_\infty = I R \frac{C_1}{C_1 + C_2},$$

$$v_{ctrl}(t) = \frac{Q_0 + I t + C_1 d(t)}{C_1 + C_2}, \qquad v_{c1}(t) = \frac{Q_0 + I t - C_2 d(t)}{C_1 + C_2}.$$

## Control lag

The rings' starving lines do not follow vctrl at once. After a step of vctrl they settle with a time constant of about ten nanoseconds, which puts a pole near the loop bandwidth. Each N locks at its own point, in its own band and at its own control voltage, where the lines carry their own current, so the lag is measured at the lock point of every N (`control_tau_at_n`). The model gives the rings their own control voltage v, which follows vctrl through a first-order lag with the time constant $\tau_c$ of the N that the logic holds,

$$\tau_c \frac{dv}{dt} = v_{ctrl} - v.$$

With vctrl = a + b t + c e^(-t/tau) from the filter, v has the closed form

$$v(t) = a + b\,(t - \tau_c) + (v_0 - a + b\,\tau_c)\, e^{-t/\tau_c} + c\, \frac{\tau}{\tau - \tau_c} \left(e^{-t/\tau} - e^{-t/\tau_c}\right),$$

so it is advanced exactly between events with no sub-step. The last term is evaluated in a form that stays finite when $\tau_c$ equals the filter's tau. The integral of v over an interval follows from the lag equation as the integral of vctrl less $\tau_c$ times the change of v. `control_tau_ns` holds the lag at the lock point of 800 MHz, the one lag that the loop bench's short mode measures, and stands in for an N without a record of its own. Without either key $\tau_c$ is zero and v is vctrl.

The model bench finds each N's lock point from the tuning table as the logic's search would: the band that it keeps for N x 100 MHz at the control voltage nearest vpreset, the slower band's distance weighed four times, and the control voltage where that band's tuning meets the target. Two rings settle there from enable for 20 ns, one has its vctrl raised by 20 mV, and both run 60 ns more, and a first-order fit to the difference of their cycle frequencies gives the lag (benches/model/lag.awk). The four runs of 80 ns go side by side. A cold start can keep the other band of a pair that lies within a count of a tie, and its loop then takes the same lag, which `figures` says in a comment line.

| Lag at the lock point (`signoff sim signoff/nepsync.toml model`, commit 848ff7d) | N = 5 | N = 6 | N = 7 | N = 8 |
|---|---|---|---|---|
| tt, band and vctrl | 4, 0.881 V | 2, 0.705 V | 1, 0.650 V | 1, 0.830 V |
| tt, lag | 8.82 ns | 9.64 ns | 9.93 ns | 9.08 ns |
| ss, band and vctrl | 2, 0.715 V | 1, 0.665 V | 0, 0.567 V | 0, 0.815 V |
| ss, lag | 12.21 ns | 12.58 ns | 12.95 ns | 11.85 ns |

The lag changes little with N, since every lock point lies near the middle of the window and the bands switch the V-to-I's legs, so each line carries much the same current. At N = 7 the lag is 0.9 ns longer than at 800 MHz at tt and 1.1 ns at ss, which took the least margin at ss from 51.6 to 50.5 degrees.

## Oscillator and divider

The four coupled rings act as one oscillator. Its frequency f(band, v) is the `tuning` table at the rings' control voltage v, linear between the tabulated control voltages of a band and held at the end values beyond them, so a band never runs faster or slower than its bench measured. The phase in cycles is the integral of f over time. Within an interval the curvature of v is one exponential, or a sum of two with the lag, so it changes sign at most once and v has at most two extrema. The interval is cut at those extrema and where v crosses a tabulated voltage, and each piece is integrated in closed form. The time at which the phase reaches the divider's next transition is found by Newton's method inside the piece that holds it.

The divider counts N cycles from one fb rising edge to the next, with fb high for the first N/2 cycles (rounded down), and each edge reaches the PFD `divider_delay_ps` after the cycle that makes it. N is read at each rising edge. The oscillator runs while any ring is enabled. The table is that of the full array, and a partly enabled array runs at the same frequency in the model, which only matters before the search, since every ring is enabled before the first count.

## Linearised loop

The bandwidth and phase margin come from the open-loop gain of the type-2 charge-pump loop at each N,

$$L(s) = \frac{I_{cp} K_v Z(s)}{N s\,(1 + s \tau_c)} e^{-s T_{ref}/2}, \qquad Z(s) = \frac{1 + s R C_1}{s (C_1 + C_2)\,(1 + s R C_1 C_2 / (C_1 + C_2))},$$

with Kv in Hz/V, the control lag $\tau_c$ at that N's lock point and half a reference period of sampling delay. Icp is the mean of the up and down currents at the pump code that the Verilated logic's gain calibration chose in the cold start at that N, with the logic's reset value of k. The four cold starts of an N can differ by a count in the band search or the gain counts, so each band and code that they chose is evaluated, and its comment line gives the code and the logic's count difference. The band is the one that the Verilated search chooses in the cold start, and Kv is the gain at the lock point in that band, where the band's curve meets N x 100 MHz nearest vpreset. The gain at a tabulated point is the centred difference of its neighbours, interpolated linearly between points, which is the gain that the ring bench reports. The simulated loop uses the slope of the segment that holds v, and both are printed. For each band and code a further comment line gives the gain that the logic counted, difference x N / (256 x 10 ns x dV) with dV the step from vpreset to the level it counted beside it, against Kv at the lock point, and their ratio. The bandwidth is the frequency where |L| = 1, lag included, and the phase margin is 180 degrees plus the phase of L there. `figures` prints each N's lag in that N's comment line.

## Random jitter

ngspice has no periodic noise analysis and its devices are silent in transient, so the jitter is an estimate. It is integrated from 10 kHz to 50 MHz at each N, and the worst N is reported. Each source is shaped by its transfer to the output phase.

| Source | Density | Transfer to the output phase |
|---|---|---|
| Rings | `ring_noise` of one ring's stages with its starving lines held, less 6 dB for four coupled rings with uncorrelated noise, moved to the lock point at the ring's figure of merit (below) | 1 / (1 + L) |
| Starving lines | each ring's frequency noise from its own lines, S_f = sum over j and k of g_j g_k rho_jk s_j s_k, as phase noise S_f / f^2, less 6 dB for four rings with lines of their own, moved with the ring noise | 1 / (1 + L) |
| Bias line | (`kbias_hz_per_v` x (f_out / 800 MHz) x `bias_noise`)^2 / f^2, common to all rings and not reduced by the coupling | 1 / (1 + L) |
| Pump | `pump_noise`^2 times the share of a reference period for which its branches are on in lock, taken from the cold start | Z(s) 2 pi Kv / (s (1 + s tau_c)) / (1 + L) |
| Filter resistor | 4kTR at the corner's temperature, divided onto vctrl as (C1 / (C1 + C2)) / (1 + s R C1 C2 / (C1 + C2)) | 2 pi Kv / (s (1 + s tau_c)) / (1 + L) |
| Reference | -145 dBc/Hz flat, an assumed 100 MHz crystal oscillator floor | N^2 L / (1 + L) |
| Divider and PFD | -150 dBc/Hz flat at the PFD input, assumed | N^2 L / (1 + L) |

Noise on vctrl reaches the rings through the control lag, while the bias line's noise is measured on the rings' side of it. `nepmodel figures PARAMS --noise FILE` writes the output phase noise by source and in total, in dBc/Hz, at the worst N.

The model bench measures one ring's stage noise at offsets of 100 kHz, 1, 10 and 50 MHz. The model joins them in dB against log offset, keeps the first slope below 100 kHz and falls at 20 dB a decade past 50 MHz, where the ring's noise is white. With two offsets alone, the slope between 100 kHz and 1 MHz, -23.2 dB a decade at tt, ran on to 50 MHz and put the jitter about 1 ps low.

The ring noise is measured at the 800 MHz lock point, and the other N lock in other bands at other control voltages. The bands switch legs of the V-to-I resistor, so a band changes the ring's current and not its load. The flicker noise of the starving references and the thermal noise of the resistor legs grow in power with the current they carry, so for them the ring's fractional frequency noise falls as 1/I while f0 grows as I, and its phase noise grows as f0^2 / I. That is a ring at a constant figure of merit, FOM = L(1 MHz) - 20 log(f0 / 1 MHz) + 10 log(P / 1 mW), and the model moves the noise to each lock point by

$$\Delta L = 20 \log \frac{f}{f_0} - 10 \log \frac{P}{P_0},$$

with f0 and P0 the ring's own frequency and power where its noise is measured (`ring_noise_point`) and P its power at the lock point, linear in vctrl between the tuning points (`ring_power`). Where the ring's power follows its frequency this is 10 log(f / f0), half the 20 log(f / f0) of a ring whose band changes its load, and the lower N carry more jitter than before. We scale rather than measure the noise at each N's band, since the noise runs are the model bench's largest cost and the references' flicker noise is most of the ring's noise (91% at 100 kHz at tt, see the failure notes). The channel noise of the starving devices grows only as the square root of the current, so for that part the rule puts the lower N slightly low. A band that changed the load, as the capacitor band of the specification does, gives the same rule with P = P0. The bias sensitivity is measured at the 800 MHz lock point and scaled with the output frequency.

The lines' noise moves with the ring's by the same rule, since a line's flicker noise in current grows with the current it carries, as the references' does.

`figures` prints the ring's figure of merit at 1 MHz as `ring_fom_dbc`, from the whole ring's noise, its stages' and its lines', at its own frequency and power at the lock point of 800 MHz. Comment lines give its noise at each offset with its lines, of its stages alone and of its lines alone, each line's gain, density and correlation at 1 MHz, and the figure of merit of the stages alone.

### Starving lines

The starving lines move every stage of a ring at once, so their noise is one term of the ring's and not a part of each stage's. The held-node decks hold the lines at their operating points with quiet sources, as they hold the bias line, so the stage noise currents carry the stages' own devices alone. Before, each held-node deck carried the ring's whole control path, and the eight nodes' contributions were added as if independent, which counted the lines' noise in power once a node where it adds in amplitude.

A ring's frequency noise from its lines is each line's noise voltage times the ring's frequency gain to that line. The line noise run (benches/model/line_noise.sp) holds one ring at the 800 MHz lock point with vctrl and the bias line from quiet sources. The ring is disabled, so its stages rest at the rails and load the lines with their gates, and the lines' noise is that of the ring's own control path: the V-to-I and its resistor, the reference and shift devices, the copies and mirrors and the line diodes. Its operating point gives the levels at which the held-node decks hold the lines, and .noise gives each line's density from 10 kHz to 100 MHz. The gains come from the line step run (benches/model/line_step.sp), rings at the same lock point with a source in series between each line and its gates, and in one ring for each line that source rising by 5 mV after 20 ns. The gates at first take only part of the step, since their charge comes from the line, which then settles with about the control lag, so the gain is the final value of the same first-order fit as the lag's, from a run of 80 ns. The reference ring with its own supply and the ring with its bias line shifted, which the lag run held before, now run there.

The lines are named in one variable of the bench, `line_nodes` in benches/model/measure.sh, now nstarve and pstarve. The copy of the ring that the noise runs use brings each named line out twice, the line itself and its gates, the gates being those of kit transistors that do not drive the line and the ports of the netlist's own subcircuits. A named line that is missing from the ring netlist, or that reaches no gate or has no other connection, stops the bench.

Lines fed from one reference carry correlated noise. The line noise run also analyses the difference of each pair of lines, and the bench takes their correlation at each frequency from the three densities (benches/model/line_noise.awk),

$$\rho_{ab} = \frac{S_a + S_b - S_{a-b}}{2 \sqrt{S_a S_b}}.$$

The model adds the lines as $S_f = \sum_j \sum_k g_j g_k \rho_{jk} s_j s_k$ with $\rho_{kk} = 1$, so that lines moved by one source add in amplitude with the signs of their gains and independent lines in power. The correlation is joined linearly in log frequency and the densities log-log.

| One ring at the 800 MHz lock point (`signoff sim signoff/nepsync.toml model`, commit 848ff7d) | tt | ss |
|---|---|---|
| nstarve, level and gain | 0.930 V, 2140 MHz/V | 0.927 V, 1129 MHz/V |
| pstarve, level and gain | 0.194 V, -157 MHz/V | 0.201 V, -135 MHz/V |
| nstarve noise at 100 kHz, 1 and 10 MHz | 44.9, 21.6, 14.7 nV/rtHz | 47.8, 25.9, 18.9 nV/rtHz |
| pstarve noise at 100 kHz, 1 and 10 MHz | 13.3, 9.9, 6.1 nV/rtHz | 15.8, 12.9, 7.1 nV/rtHz |
| correlation of the two lines at 1 MHz | -0.017 | -0.018 |
| ring noise at 100 kHz, 1, 10 and 50 MHz, stages alone | -72.26, -99.17, -122.93, -137.68 dBc/Hz | -74.52, -100.37, -122.80, -137.18 dBc/Hz |
| the same, lines alone | -63.35, -89.68, -113.06, -133.83 dBc/Hz | -68.35, -93.66, -116.43, -138.58 dBc/Hz |
| the same, whole ring | -62.82, -89.22, -112.64, -132.33 dBc/Hz | -67.41, -92.82, -115.53, -134.81 dBc/Hz |
| figure of merit at 1 MHz, stages alone and whole ring | -151.40, -141.45 dBc/Hz | -153.72, -146.18 dBc/Hz |

The nstarve line sets the tuning and leads the ring's noise by about 10 dB at tt, while the pstarve line adds under a tenth of a decibel. The two lines hardly correlate, so the reference that feeds both is a small part of either line's noise. Two checks hold the pieces together. The lines' levels at vctrl 0.83 and 0.84 V at tt, 2.13 and -0.09 mV apart, with the two gains give 458 MHz/V, against the 485 MHz/V of the lag run's 20 mV step. In a hand run of the reference ring of the line step deck at tt the lines' mean over 40 to 80 ns was 0.9304 and 0.1930 V, within 1 mV of the operating point at which the held-node decks hold them.

With the lines as their own term the jitter estimate is 5.13 ps at tt, worst at N = 7 in band 2, and 3.68 ps at ss, worst at N = 6, against 4.11 and 3.41 ps when the lines were counted once a node (tt by the same command on commit eebca62, ss from the sign-off run of commit 8b340a1). The lines give 4.47 ps of it at tt and 2.35 ps at ss, and the rings' stages 1.53 and 1.12 ps. The whole ring's noise at 1 MHz rose by 3.7 dB at tt, from -92.93 to -89.22 dBc/Hz, less than the 7 dB that the nstarve diode's earlier share had allowed. ff was not run.

## Coupling

Coupling points, where a parameter file has them, give the phase offset of one ring against the others for a free-running detune of that ring. The model fits Adler's relation, sin(2 pi f offset) = detune / range + sin(2 pi f offset0), by least squares at 800 MHz, and prints as a comment the skew estimate between two rings detuned by 1% each way, an assumed ring-to-ring mismatch. No row reads the estimate, and the skew rows come from the array benches, which simulate the array with mismatch, so the model bench no longer measures the coupling.

## Cold start

The cold start begins with rst_n low and the filter at vpreset, as the preset buffer holds it. rst_n is released at 22.5 ns, and N other than the reset value of 8 is written four cycles later, since the logic leaves reset through two flops. The Verilated logic then runs its preset wait, ring enables, band search, gain calibration and release, and the loop acquires the remaining frequency error until lock is asserted. The gain calibration holds vctrl at `vpreset_low_v` or `vpreset_high_v`, on the lock point's side, and then at `vpreset_v` for a count at each and adds about 6.0 us before the release. The run is repeated with the divider started at four phases (0, 1/4, 1/2 and 3/4 of N), and `lock_time_us` is the worst over N = 5 to 8 and those phases, from the release of rst_n. A run that has not locked after 60 us, or that ends in cal_fail, leaves `lock_time_us` out of the output, so its row fails. Such an N's comment line says "no calibration, k x N" where the calibration failed before a difference was kept.

## Temperature drift

`nepmodel drift PARAMS --n N --tables LIST --ramp T0,T1,... --rate R [--out FILE]` holds the band that a cold start chooses at one temperature while the die's temperature runs to the other end of the range and back. LIST names the ring bench's tuning tables at several temperatures and one supply, a line `temperature_c path` each, and every table must hold the same control voltages in every band. The rest of PARAMS, the pump, filter, preset levels, PFD and divider, stays at the model bench's corner.

The temperature runs straight between the turning points at R degrees a microsecond,

$$T(t) = T_k \pm R\,(t - t_k), \qquad t_{k+1} = t_k + \frac{|T_{k+1} - T_k|}{R},$$

and between the tables at $T_i$ and $T_{i+1}$ each tuning point moves linearly with temperature,

$$f(b, v, T) = f_i(b, v) + \frac{T - T_i}{T_{i+1} - T_i} \left(f_{i+1}(b, v) - f_i(b, v)\right).$$

The cold start runs on the table at $T_0$ until lock, as in the cold start above. The ramp then starts, and the oscillator's table is moved to $f(b, v, T(t))$ at every reference edge. The run reports the band, the lowest and highest vctrl over the ramp and the reference cycles without lock. It is `held` when lock stays asserted on every cycle, vctrl stays within the held band's tabulated span (0.45 to 1.25 V from the ring bench), the band never changes, and the logic neither holds the loop nor sets cal_fail. A table with a point where the ring did not oscillate is refused, and so is a ramp beyond the tables' temperatures. With `--out` every hundredth cycle is written as time, temperature, vctrl, frequency, lock and band.

The sweep runs at 0.1 C/us, 1.65 ms for the whole range, which is faster than a die heats and still slow for the loop. A type-2 loop follows a frequency ramp with a steady phase error of the ramp over the square of its natural frequency. A drift of 0.1 to 0.2 MHz/us at the output, divided by N, against a natural frequency near 1 MHz gives a few picoseconds at the PFD.

## Parameters

| Key | How it is measured | Used for |
|---|---|---|
| tuning | bench `model`, the ring with its spine share at each band and control voltage, frequency from settled cycles | oscillator, band search, Kv |
| pump_ua | bench `model`, up and down currents at vctrl 0.85 V for each code | pump current, Icp |
| pfd_reset_ps, pfd_delay_ps | bench `model`, the PFD at zero phase difference | pump pulses |
| filter | the filter's drawn values at the corner | filter |
| vpreset_v | bench `model`, the preset buffer's output | hold level, cold start, the gain count at vpreset |
| vpreset_high_v | bench `model`, the preset buffer's output with preset_high set | hold level while preset_high is set, the gain count above vpreset |
| vpreset_low_v | bench `model`, the preset buffer's output with preset_low set | hold level while preset_low is set, the gain count below vpreset |
| divider_delay_ps | bench `model`, the divider's clock-to-fb delay | loop delay |
| coupling | the array with one ring detuned; optional, not written by the model bench | skew estimate |
| ring_noise | bench `model`, at 100 kHz, 1, 10 and 50 MHz, impulse sensitivity from charge kicks and device noise from .noise with the starving lines held, the stages' own noise (estimate) | jitter, figure of merit |
| line_gain_hz_per_v | bench `model`, the frequency step for a 5 mV step in series with each starving line at the lock point, line number and Hz/V | line noise |
| line_noise | bench `model`, .noise of each starving line with the ring's control path noisy, line number, Hz and V/rtHz | line noise |
| line_correlation | bench `model`, the correlation of two lines' noise from the noise of their difference, the two line numbers, Hz and the coefficient | line noise |
| ring_noise_point | bench `model`, the band and vctrl of the lock point where the ring noise is measured, and the ring's own frequency and power there | ring noise at other lock points, figure of merit |
| ring_power | bench `model`, the ring's own power at each tuning point | ring noise at other lock points |
| bias_noise, kbias_hz_per_v | bench `model`, .noise of the rings' bias line and the ring's frequency step for a bias step | jitter |
| pump_noise | bench `model`, .noise of the pump output with its branches on | jitter |
| control_tau_ns | bench `model`, a small vctrl step on the ring at the 800 MHz lock point; optional, zero when absent | control lag of an N without a record of its own |
| control_tau_at_n | bench `model`, the same at each N's lock point, N, band, vctrl and the lag in ns | control lag, linearised loop |

The reader rejects a key it does not know, a wrong count of numbers, a number that is not finite, a repeated single key, a band with one point, a second lag for one N or a second gain for one line, an N outside 5 to 8, a line numbered outside 1 to 8 and a correlation beyond 1. `figures` needs every key but `control_tau_ns` and `coupling`, a `control_tau_at_n` for each N from 5 to 8, a gain and two noise points for every line and a correlation for every pair of lines, five points in every band, the ring's power over each band's tuning and ring noise offsets on either side of 1 MHz, and `step` needs the short mode only. Both need `vpreset_high_v` above `vpreset_v` and `vpreset_low_v` below it, and a file written before the gain calibration or before its lower level, which lacks one of them, is rejected with a message that names the key and says that its bench must write the file again. `start` needs the tuning, the filter and the three preset levels. A negative lag is rejected.

## Model bench runs

`benches/model/measure.sh` runs the block measurements of the model at one corner, the full mode for the bench `model` and the short mode for the bench `loop`. Each run of the full mode gives what the model needs and no more. The CPU seconds are those of `signoff sim signoff/nepsync.toml model --corner tt` on the extracted ring, before and after the runs were cut, two runs at a time on a shared 8-core machine.

| Run | Gives | Why this long | CPU at tt, before | after |
|---|---|---|---|---|
| tuning, five decks | 40 tuning points, the ring's power at each | 20 ns at 20 ps for the first band of a deck, then 16 periods at 60 steps a period of the band before; within 0.1% of 35 ns runs at 20 ps | 120 s | 71 s |
| isf | impulse sensitivity | one ring kicked 16 times at each of four nodes from 15 ns, reltol 1e-4 | 91 s | 63 s |
| lag | control lag, bias gain, the ring's frequency and power at the lock point | three rings, 20 ns before the step and 30 ns after | 22 s, and 16 s for a bias gain run of its own | 17 s |
| stage_noise, four decks | stage noise currents at 10 kHz to 100 MHz, a point a decade | one .noise a held level and edge | 9 s | 7 s |
| pump, line, detector | pump currents and noise, preset levels and bias noise, PFD and divider delays | unchanged | 12 s | 9 s |
| coupling | skew estimate, a comment that no row reads | dropped | 19 s | none |
| whole bench | | | 290 s | 168 s, and 183 s in a second run on the same code with the machine busier |

The same bench took 157 CPU seconds at ss and 219 at ff after the cut, where the faster bands give more periods to each tuning point.

On the second ring the kick run was the longest of the bench, 110 CPU seconds at tt in a CI run of commit 71b36aa on a clean clone (stopped before its end, after this bench had finished), and it ran alone after the tuning, so the bench took 256 s from start to end there. The kicks now come in two runs of two stage nodes each, side by side with the lag run. In `signoff sim signoff/nepsync.toml model --corner tt` on commit 82641cd, with other runs sharing the machine, the two kick runs took 99 CPU seconds each and the bench 179 s from start to end. The jitter estimate went from 4.10 to 4.11 ps and the ring's figure of merit from -145.25 to -145.16 dBc/Hz, within the scatter that the kick comments give, and the bandwidth, phase margin and cold start did not move.

The tuning runs, the lag and the kicks were cut at tt against the longer runs, and the failure notes give the figures that the cuts moved. The planted fault filter_resistor reruns this bench at three corners, so each CPU second saved here counts six times in CI.

The lag at each N and the line runs added to the bench. The table gives the CPU seconds of `signoff sim signoff/nepsync.toml model --corner tt` with MODEL_SLOTS=3 on this project's machine, on commit eebca62 before them and on commit 848ff7d with them, as measure.log prints them.

| Run | Gives | Why this long | CPU at tt, eebca62 | 848ff7d |
|---|---|---|---|---|
| lag, one deck on eebca62, four on 848ff7d | the control lag at each N's lock point | two rings, 20 ns before the step and 60 ns after; the bias ring and the reference ring's own supply moved to line_step | 27 s | 69 s |
| line_noise | the lines' levels, noise and correlation | one disabled ring, an operating point and three .noise runs | none | 1 s |
| line_step | the lines' gains, bias gain, the ring's frequency and power | four rings, 20 ns before the step and 60 ns after | none | 43 s |
| every other run | | unchanged | 160 s | 162 s |
| whole bench | | | 187 s | 275 s, and 255 s at ss |

The runs with the lines wait for the line noise run, which takes a second, and the bench took 113 s from start to end at tt against 69 s, with three runs at a time.

## Step response

`nepmodel step PARAMS --n N --band B --step-ps S --out FILE` writes the band override and N to the logic, waits for the release after the gain calibration in band B, then places the filter and the rings' control voltage at the lock point in band B and the divider so that the next fb edge meets its reference edge. After 400 cycles of settling the reference edges from cycle 10 of the record come S ps later, and each line of FILE gives the cycle, the reference edge's time from the first recorded edge, and fb minus ref at the PFD inputs. The pump code is the one that the logic's gain calibration chose in band B. The comment line gives it with the count difference, and a line `icp = CODE` gives it alone, so that the loop bench runs its transistor decks at the logic's own code. The calibration counts band B at `vpreset_v` first and then at `vpreset_low_v` or `vpreset_high_v`, on the side that count shows (Control logic, section Gain calibration), so the short mode's tuning of that band must reach both side levels, or the table's end value holds the frequency there and the code comes out too high. A calibration that fails stops the command with a message.

## Limits of the model

- The preset buffer is taken as ideal, so vctrl and C1 are at vpreset, or at vpreset_high while preset_high is set and at vpreset_low while preset_low is set, whenever hold is asserted. preset_high wins where both are set, as in the bias cell. The rings' control voltage follows through the lag, so the settling before each gain count is exercised only as far as the lag reaches.
- The pump's compliance is a hard limit 0.25 V from either rail, with the full current up to it.
- The control lag is one pole, measured at each N's lock point in the band that the bench's search keeps there, with the same time constant over the control voltages of a band.
- The lines' noise and gains, like the stage noise, are measured at the 800 MHz lock point and moved to the other lock points at the ring's figure of merit. The lines' noise is taken with the ring disabled as their load, and their levels from the operating point.
- A band change takes effect at once, so the settling time that the logic allows before each count is not exercised.
- The rings are one oscillator. The coupling relation gives the skew estimate only, and ring-to-ring phase does not enter the loop.

## Logic bench

The logic bench (`build/model/logic/logic_bench`, run by `benches/logic.sh` as the bench `logic`) closes the loop of the Verilated logic around the model. Its plants are the files in `tests/cases/logic`: the ring bench's tuning tables at tt, ss, ff and the crossings of ff with 125 C and 1.71 V and of ss with -40 C (`make tables` remakes them; the committed tables come from the schematic ring before it was drawn, since on the extracted ring `make tables` stops at the ss and -40 C crossing, where no band reaches 800 MHz), with typed plant values (12 kOhm, 30 pF and 1 pF, a pump unit of 1.1 uA with down 2% below up, vpreset at 0.473 vdd, vpreset_high and vpreset_low at the designed 0.583 and 0.363 vdd until the model bench's figures are copied in, a PFD reset of 200 ps, the delay cell's delay and the PFD's latency before its reset, 787 and 258 ps at tt, or 654 and 159 ps and 931 and 385 ps in the cases at the ff and ss delays, a control lag of 30 ns). It prints each case as passed, failed or MISSED (a listed miss) in a comment line, then `failures`, `misses` and `cases`.

| Case | Passes when |
|---|---|
| Cold start, N = 5 to 8, every table | lock within 40 us, no cal_fail, the band that the weighed search keeps at vpreset, vctrl at lock within 0.45 to 1.25 V |
| Target across one band step, eight targets at every table | the same, with the table scaled so that 800 MHz moves between two bands' frequencies at vpreset |
| Gain code, N = 5 to 8, every table | release with one side level raised once, never without hold and never both, the side by the rule, the logic's difference within two counts of the table's, and icp = clamp(round(k x 200 / difference), 1, 63) from the logic's difference |
| Counted gain, N = 5 to 8, every table | the side by the rule, and the gain that the logic counted within 20% of the table's gain at the lock point |
| Flat gain, every band's gain on both sides of vpreset cut to about 1.5 counts at N = 8 | cal_fail with hold, the loop never released |
| k written while locked, 5, 0 and 7 in turn | icp by the rule from the kept difference 20 cycles after each write, no hold, lock kept, difference and band unchanged |
| Ring pinned at 798 MHz for N = 8 and at 620 MHz for N = 6, from the release | cal_fail with hold at the deadline, lock held for less than one slip period |
| fb held low | cal_fail with hold within 20 us, no lock (it comes at about 12.8 us, at the gain counts) |
| Band 0 topping out at 790 MHz for N = 8 | cal_fail with hold within 20 us, no lock (the longest path is about 19.3 us) |
| Reset during the band search | outputs at their reset values, then a clean lock |
| N written while locked | hold within four cycles, then lock at the new N in its own band |
| Restart after cal_fail | cal_fail cleared, then lock |
| Loss of lock (ring pinned at 784 MHz after lock) | lock dropped within 10 us, then cal_fail with hold 800 cycles later |
| Band override, at the first N of the tt table whose band has its lock point below vpreset, and at the first whose lock point lies above | gain code and side by the rule in the written band, the side judged by the 256-cycle count at vpreset, the release at least 32 cycles after the side level falls, then lock in that band |

The band rule is checked from the table. The search keeps the slowest band at or above the target at vpreset, then compares it with the next slower band. Each window count lies within one of its exact value, so two bands within two counts of a tie may go either way. The gain rule is checked the same way. The side is the lower level where the chosen band runs at or above the target at vpreset and the upper one otherwise, and a band within one count of the target in the window that decided it may take either side. The exact difference is (f(vpreset) - f(vpreset_low)) / N x 256 x 10 ns on the lower side and (f(vpreset_high) - f(vpreset)) / N x 256 x 10 ns on the upper one, in the chosen band, the logic's difference must lie within two counts of it, and the code must follow from the logic's own difference exactly. The figures of the gain cases, and the three counted gain cases that miss and are listed, are in the notes on the control logic (Control logic, section Verification).

A ring pinned from reset has no gain and fails the calibration, so the pinned rings are pinned at the release, where the lock detector meets them. A ring at 798 MHz slips one cycle in 4 us, and its first clean run after the release can last up to a whole slip period, so with 256 clean samples it qualified once for 1.39 us. With 512 it never raised lock in the logic bench run of `signoff sim signoff/nepsync.toml logic`, and cal_fail followed at the deadline, 19.31 us after reset.
