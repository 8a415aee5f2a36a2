* BAND AND CONTROL SEARCH
* A deck includes this file after a control block that sets num_threads and,
* in the const plot,
*   let search_target = 800     target frequency in MHz
*   set search_node = tap0      saved node whose rising crossings of vdd/2 are timed
*   set search_control = vctrl  control voltage source
*   let search_lock = 1         0 band only, 1 also the lock point, 2 also the gain there
* and, where the band is already chosen,
*   set search_given_band = 3   band whose lock point is sought, with no band search
* It alters vband0, vband1, vband2 and the control source, and leaves in
* the const plot search_band, search_vctrl (V), search_frequency (MHz),
* search_gain (MHz/V, with search_lock = 2), search_step (the time step,
* 1/50 of the target period) and search_time, the end of its last
* transient, whose plot search_plot names. That transient is left paused
* with the chosen band and vctrl applied. With search_lock = 1 it ran from
* rest at the lock point, so a deck may go on with setplot, a stop and
* resume; otherwise it should start a new transient. A lock point outside
* 0.45 to 1.25 V, a dead node or a search that does not converge ends the
* run with quit 1.
*
* The band search counts at vpreset, 0.473 vdd, as the logic does. The
* ring's bias lines follow a band or control step over tens of ns, so every
* count runs from the operating point at its band and vctrl and times the
* third period. The first cycles run a few percent fast, alike at every
* point, so the comparisons and the chords of the control steps hold.
*
* The logic's successive approximation keeps the slowest band that still
* reaches the target and then compares it with the next slower band. Since
* the band frequencies fall with the band code, the same two counts decide
* it, and a walk from band 1 finds them in two counts at tt and ss and three
* at ff, where the bits and the check took three or four.

.csparam search_supply = {vdd}

.control
* SEARCH STATE
setplot const
let search_half = search_supply/2
let search_preset = 0.473*search_supply
let search_period = 1e-6/search_target
let search_step = search_period/50
let search_tolerance = 5e-4*search_target
let search_band = 1
let search_vctrl = search_preset
let search_frequency = 0
let search_gain = 0
let search_time = 0
let search_phase = 1
let search_faster = 0
let search_high = -1
let search_low = 8
let search_own = 0
let search_guess = search_target
let search_stop = 0
let search_rises = 0
let search_tries = 0
let search_measured = 0
let search_steps = 0
let search_previous_vctrl = 0
let search_points = 0
let search_index = 0
let search_history_vctrl = vector(24)*0
let search_history_frequency = vector(24)*0
let search_slope = 0
let search_error = 0
let search_root = 0
let search_next = 0
let search_low_vctrl = 0
let search_low_frequency = 0
let search_high_vctrl = 0
let search_level0 = 0
let search_level1 = 0
let search_level2 = 0
let search_reuse = 0
let search_counts = vector(8)*0
let search_held_band = -1
let search_held_vctrl = 0

* GIVEN BAND
if $?search_given_band
  let search_band = $search_given_band
  let search_phase = 3
  if search_lock = 0
    let search_phase = 6
  end
end

* PHASES
* 1 band walk, 2 band choice, 3 control, 4 and 5 gain, 6 done
while search_phase < 6
  let search_steps = search_steps + 1
  if search_steps > 24
    echo "search: too many steps"
    quit 1
  end

  * COUNT OR REUSE
  * From rest a band's count at vpreset is the same each time, so each band
  * is run once there. With search_lock = 1 a count that already meets the
  * lock point is run again, so that the last transient holds it, unless
  * the last transient is that count.
  let search_reuse = 0
  if search_vctrl = search_preset
    if search_counts[search_band] > 0
      let search_reuse = 1
      if search_phase = 3
        if search_lock = 1
          if abs(search_counts[search_band] - search_target) <= search_tolerance
            if search_held_band <> search_band
              let search_reuse = 0
            end
            if search_held_vctrl <> search_preset
              let search_reuse = 0
            end
          end
        end
      end
    end
  end

  if search_reuse = 1
    let search_measured = search_counts[search_band]
  else
    * APPLY
    let search_level0 = search_supply*(search_band % 2)
    let search_level1 = search_supply*(floor(search_band/2) % 2)
    let search_level2 = search_supply*floor(search_band/4)
    alter vband0 dc = $&search_level0
    alter vband1 dc = $&search_level1
    alter vband2 dc = $&search_level2
    alter $search_control dc = $&search_vctrl

    * COUNT FROM REST
    * The first two edges are skipped and the next period is timed. Edges
    * are counted on the samples first, so that no measure fails. The fourth
    * rise comes about 3.9 periods after the start, so the run first pauses
    * just before it and then goes on in steps of a tenth of a period.
    if search_own = 1
      destroy
    end
    let search_stop = 3.7e-6/search_guess
    let search_rises = 0
    let search_tries = 0
    while search_rises < 4
      if search_tries > 300
        echo "search: no oscillation on $search_node in band $&search_band at $&search_vctrl V"
        quit 1
      end
      delete all
      stop when time > $&search_stop
      if search_tries = 0
        tran $&search_step 1u
        let search_own = 1
      else
        resume
      end
      let search_up = v($search_node) gt search_half
      let search_length = length(time)
      let search_edges = search_up[1,search_length-1] - search_up[0,search_length-2]
      let search_rises = mean(search_edges gt 0)*(search_length - 1)
      let search_stop = search_stop + 0.1*search_period
      let search_tries = search_tries + 1
    end
    meas tran search_edge_a when v($search_node)=$&search_half rise=3 > /dev/null
    meas tran search_edge_b when v($search_node)=$&search_half rise=4 > /dev/null
    let search_measured = 1e-6/(search_edge_b - search_edge_a)
    let search_time = time[length(time) - 1]
    let search_guess = search_measured
    let search_held_band = search_band
    let search_held_vctrl = search_vctrl
    if search_vctrl = search_preset
      let search_counts[search_band] = search_measured
    end
    echo "search: band $&search_band vctrl $&search_vctrl V frequency $&search_measured MHz"
  end

  * BAND WALK
  * Each count bounds the answer, the slowest band that still reaches the
  * target, between the slowest band counted above the target and the
  * fastest counted below it. The next band is guessed from the count and
  * a band ratio of 1.2, and kept inside those bounds. On the second ring
  * the bands 0 to 3, between which 800 MHz lies at every corner, are 1.16
  * to 1.24 apart at 0.85 V, and the slower bands down to 1.09 (ring bench
  * at tt, ss and ff). Band 0 below the target is compared with band 1, and
  * band 7 that reaches it is taken, as the logic does.
  if search_phase = 1
    if search_measured >= search_target
      if search_band > search_high
        let search_high = search_band
      end
    else
      if search_band < search_low
        let search_low = search_band
      end
    end
    if search_high = 7
      let search_frequency = search_counts[7]
      let search_band = 7
      let search_phase = 6
      if search_lock > 0
        let search_phase = 3
      end
      continue
    end
    if search_low = 0
      let search_faster = 0
      if search_counts[1] = 0
        let search_band = 1
        continue
      end
      let search_phase = 2
    else
      if search_low = search_high + 1
        let search_faster = search_high
        let search_phase = 2
      else
        let search_next = search_band + ceil(ln(search_measured/search_target)/ln(1.2))
        if search_measured < search_target
          let search_next = search_next - 1
        end
        if search_next < search_high + 1
          let search_next = search_high + 1
        end
        if search_next > search_low - 1
          let search_next = search_low - 1
        end
        let search_band = search_next
        continue
      end
    end
  end

  * BAND CHOICE
  * The nearer of the two counts as the logic weighs them, the slower band's
  * distance four times, a tie to the faster band.
  if search_phase = 2
    let search_band = search_faster
    let search_frequency = search_counts[search_faster]
    if 4*abs(search_counts[search_faster + 1] - search_target) < abs(search_frequency - search_target)
      let search_band = search_faster + 1
      let search_frequency = search_counts[search_faster + 1]
    end
    let search_phase = 6
    if search_lock > 0
      let search_phase = 3
    end
    continue
  end

  * CONTROL
  * Steps from vpreset along a parabola through the latest count, each
  * bounded to the window. The second ring's tuning bends by about
  * -950 MHz/V^2 between vpreset and the lock point at every corner, and
  * its gain at vpreset is 226, 410 and 520 MHz/V at ss, tt and ff (the
  * array's counts from rest without mismatch). The first step takes
  * 500 MHz/V, for ff, where the lock point lies furthest from vpreset and
  * each count costs most. A bound that still misses the target means the
  * lock point lies outside it.
  if search_phase = 3
    if abs(search_measured - search_target) <= search_tolerance
      let search_frequency = search_measured
      let search_phase = 6
      if search_lock = 2
        let search_low_vctrl = search_vctrl - 0.02
        if search_low_vctrl < 0.45
          let search_low_vctrl = 0.45
        end
        let search_high_vctrl = search_low_vctrl + 0.04
        if search_high_vctrl > 1.25
          let search_high_vctrl = 1.25
        end
        let search_previous_vctrl = search_vctrl
        let search_vctrl = search_low_vctrl
        let search_phase = 4
      end
      continue
    end
    if search_vctrl <= 0.45
      if search_measured > search_target
        echo "search: band $&search_band is above $&search_target MHz at 0.45 V"
        quit 1
      end
    end
    if search_vctrl >= 1.25
      if search_measured < search_target
        echo "search: band $&search_band is below $&search_target MHz at 1.25 V"
        quit 1
      end
    end
    * SLOPE
    * From the latest earlier point at least 20 mV away, or else from the
    * farthest earlier point at least 2 mV away. Counts scatter by about
    * 0.3 MHz at tt and ss and 1 MHz at ff, so a chord of a few mV near the
    * lock point at ss gave half the slope and an extra step. A fixed slope
    * where every point lay within 20 mV made the steps at ff swing about
    * the target for good, since the ring there gains twice that slope. The
    * chord gives the slope halfway to that point, and the bend carries it
    * here.
    let search_slope = 500
    let search_reach = 0.002
    let search_index = search_points - 1
    while search_index >= 0
      let search_distance = abs(search_vctrl - search_history_vctrl[search_index])
      if search_distance >= search_reach
        let search_reach = search_distance
        let search_slope = (search_measured - search_history_frequency[search_index])/(search_vctrl - search_history_vctrl[search_index])
        let search_slope = search_slope - 475*(search_vctrl - search_history_vctrl[search_index])
      end
      if search_distance >= 0.02
        break
      end
      let search_index = search_index - 1
    end
    let search_history_vctrl[search_points] = search_vctrl
    let search_history_frequency[search_points] = search_measured
    let search_points = search_points + 1
    if search_slope < 20
      let search_slope = 20
    end
    * STEP
    * The parabola's root nearer this point, or a straight step where the
    * target lies beyond its top.
    let search_error = search_target - search_measured
    let search_root = search_slope^2 - 1900*search_error
    let search_next = search_vctrl + search_error/search_slope
    if search_root > 0
      let search_next = search_vctrl + 2*search_error/(search_slope + sqrt(search_root))
    end
    if search_next < 0.45
      let search_next = 0.45
    end
    if search_next > 1.25
      let search_next = 1.25
    end
    let search_vctrl = search_next
    continue
  end

  * GAIN
  * A chord of 40 mV about the lock point, both ends from rest.
  if search_phase = 4
    let search_low_frequency = search_measured
    let search_vctrl = search_high_vctrl
    let search_phase = 5
    continue
  end
  if search_phase = 5
    let search_gain = (search_measured - search_low_frequency)/(search_high_vctrl - search_low_vctrl)
    let search_vctrl = search_previous_vctrl
    let search_phase = 6
  end
end

* RESULT APPLIED
let search_level0 = search_supply*(search_band % 2)
let search_level1 = search_supply*(floor(search_band/2) % 2)
let search_level2 = search_supply*floor(search_band/4)
alter vband0 dc = $&search_level0
alter vband1 dc = $&search_level1
alter vband2 dc = $&search_level2
alter $search_control dc = $&search_vctrl
delete all
set search_plot = "$curplot"
.endc
