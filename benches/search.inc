* search.inc  VCTRL search for a target frequency
* ==========================================================================
* insert_search.py types these lines into the control block of a deck,
* after corner.inc and after the deck sets search_target (Hz). The deck
* must hold the sources vdd and vctrl, the block as xdut and its output
* net out. Every step runs in the window of the target. The search leaves
* VCTRL at its best point, writes that point's waveforms to
* search_point.txt and prints the number of its step as search_best_step.

* --------------------------------------------------------------------------
* limits
* --------------------------------------------------------------------------
let search_supply    = @vdd[dc]
let search_vmin      = 0.1 * search_supply
let search_vmax      = 0.9 * search_supply
let search_tolerance = 0.005 * search_target
let search_limit     = 6
let search_bisect    = 2
let search_reach     = 0.3

* --------------------------------------------------------------------------
* bracket table
* --------------------------------------------------------------------------
* VCTRL (V) of each end for 200 MHz and 300 MHz, about 5 % below and above
* the target. Entry 3 * process + temperature: ss, tt, ff and -40, 27, 125 C.
*                              ss_m40 ss_27 ss_125 tt_m40 tt_27 tt_125 ff_m40 ff_27 ff_125
compose search_low_200  values 1.022  1.018  1.019  0.977  0.975  0.988  0.938  0.943  0.971
compose search_high_200 values 1.052  1.048  1.049  1.007  1.005  1.018  0.968  0.973  1.001
compose search_low_300  values 1.140  1.169  1.194  1.066  1.078  1.094  1.009  1.018  1.045
compose search_high_300 values 1.220  1.249  1.274  1.146  1.158  1.174  1.089  1.098  1.125

* vectors made here stay in the const plot, which destroy all keeps
let search_steps      = 0
let search_secants    = 0
let search_bisections = 0
let search_converged  = 0
let search_next       = 0
let search_kind       = 0
let search_f          = 0
let search_last_v     = 0
let search_last_f     = 0
let search_prior_v    = 0
let search_prior_f    = 0
let search_low_v      = 0
let search_low_f      = 0
let search_high_v     = 0
let search_high_f     = 0
let search_has_low    = 0
let search_has_high   = 0
let search_best_v     = 0
let search_best_f     = 0
let search_best_miss  = 1e30
let search_best_step  = 0
let search_secant     = 0
let search_move       = 0
let search_share      = 0
let search_end_a      = 0
let search_end_b      = 0

* ends for other targets lie on the line through the two tabulated ones
let search_share = (search_target - 200e6) / 100e6
let search_end_a = search_low_200[corner_index] + search_share * (search_low_300[corner_index] - search_low_200[corner_index])
let search_end_b = search_high_200[corner_index] + search_share * (search_high_300[corner_index] - search_high_200[corner_index])
if search_end_a < search_vmin
  let search_end_a = search_vmin
end
if search_end_a > search_vmax
  let search_end_a = search_vmax
end
if search_end_b < search_vmin
  let search_end_b = search_vmin
end
if search_end_b > search_vmax
  let search_end_b = search_vmax
end
echo "search bracket $&search_end_a V to $&search_end_b V"

* --------------------------------------------------------------------------
* search
* --------------------------------------------------------------------------
* Kinds of step: 0 bracket end, 1 secant, 2 bisection. After the two ends,
* a secant step that would leave a known bracket becomes a bisection, at
* most two of them. Without a bracket the secant extrapolates, by at most
* search_reach and never past the control window.
let search_next = search_end_a
while search_steps < search_limit
  alter vctrl dc = $&search_next
  let search_steps   = search_steps + 1
  let point_expected = search_target
  let point_short    = 1
  set search_number  = "$&search_steps"
  set point_name     = search_step_{$search_number}
* --- point.inc begins ---
* --------------------------------------------------------------------------
* window and step
* --------------------------------------------------------------------------
* The short window settles for 3 periods of point_expected, but never
* less than 40 ns, and then runs 7, so at least 5 whole periods lie
* between its first and last rising crossing down to 6/7 of that
* frequency. The bias buses take about 10 ns a time constant to settle
* after OSC is released, which 3 periods at 200 MHz leave 0.3 % high. The
* floor window settles for 3 periods of the 50 MHz floor and runs 5. The
* maximum step is 0.003 of the period that sizes the run (10 ps at
* 300 MHz), never below 10 ps.
let point_floor     = 50e6
let point_settle    = 40n
let point_half      = @vdd[dc] / 2
let point_size      = point_floor
let point_step      = 0
let point_start     = 0
let point_stop      = 0
let point_f         = 0
let point_crossings = 0
let point_first     = 0
let point_last      = 0
let point_rerun     = 0
let point_pass      = 0
let point_short_run = 0
if point_expected > point_floor
  let point_size = point_expected
end
let point_step = 0.003 / point_size
if point_step < 10p
  let point_step = 10p
end

* --------------------------------------------------------------------------
* run, and run again in the floor window
* --------------------------------------------------------------------------
while point_pass < 2
  let point_start     = 3 / point_floor
  let point_stop      = 8 / point_floor
  let point_short_run = 0
  if (point_short = 1) and (point_rerun = 0) and (point_expected > 0)
    let point_start     = 3 / point_expected
    if point_start < point_settle
      let point_start   = point_settle
    end
    let point_stop      = point_start + 7 / point_expected
    let point_short_run = 1
  end
  tran $&point_step $&point_stop $&point_start $&point_step

  * interpolated rising crossings of VDD/2
  let point_wave     = v(out)
  let point_count    = length(point_wave)
  let point_before   = point_wave[0, point_count - 2]
  let point_after    = point_wave[1, point_count - 1]
  let point_rising   = (point_before lt point_half) * (point_after ge point_half)
  let point_slope    = (point_after - point_before) * point_rising + (1 - point_rising)
  let point_time     = time[0, point_count - 2]
  let point_span     = time[1, point_count - 1] - point_time
  let point_crossing = point_time + (point_half - point_before) / point_slope * point_span
  let point_rising   = point_rising * (point_crossing ge point_start) * (point_crossing le point_stop)
  let point_crossings = mean(point_rising) * length(point_rising)
  let point_f = 0
  * points without a crossing read 1 s for vecmin, far past the window
  if point_crossings > 1.5
    let point_first = vecmin(point_crossing * point_rising + (1 - point_rising))
    let point_last  = vecmax(point_crossing * point_rising)
    let point_f = (point_crossings - 1) / (point_last - point_first)
  end

  * six crossings hold five whole periods
  if (point_short_run = 0) or (point_crossings > 5.5)
    break
  end
  let point_expected_mhz = point_expected / 1e6
  echo "{$point_name}: fewer than 5 whole periods of $&point_expected_mhz MHz, run again in the floor window"
  destroy all
  let point_rerun = 1
  let point_pass  = point_pass + 1
end

* --------------------------------------------------------------------------
* window lines for the post script
* --------------------------------------------------------------------------
let {$point_name}_expected_hz  = point_expected
let {$point_name}_window_start = point_start
let {$point_name}_window_stop  = point_stop
let {$point_name}_step         = point_step
print {$point_name}_expected_hz
print {$point_name}_window_start
print {$point_name}_window_stop
print {$point_name}_step
* --- point.inc ends ---
  let search_f = point_f

  let search_f_mhz = search_f / 1e6
  echo "search step $&search_steps kind $&search_kind at $&search_next V gives $&search_f_mhz MHz"
  if abs(search_f - search_target) < search_best_miss
    let search_best_miss = abs(search_f - search_target)
    let search_best_v    = search_next
    let search_best_f    = search_f
    let search_best_step = search_steps
    wrdata search_point.txt v(out) v(vctrl) v(vdd) i(vdd)
  end
  destroy all

  let search_prior_v = search_last_v
  let search_prior_f = search_last_f
  let search_last_v  = search_next
  let search_last_f  = search_f
  if search_f < search_target
    if (search_has_low = 0) or (search_next > search_low_v)
      let search_low_v   = search_next
      let search_low_f   = search_f
      let search_has_low = 1
    end
  else
    if (search_has_high = 0) or (search_next < search_high_v)
      let search_high_v   = search_next
      let search_high_f   = search_f
      let search_has_high = 1
    end
  end

  if search_best_miss <= search_tolerance
    let search_converged = 1
    break
  end
  if search_steps >= search_limit
    break
  end

  * second end of the bracket
  if search_steps = 1
    let search_next = search_end_b
    let search_kind = 0
    continue
  end

  * secant through the last two steps, or a move of the bracket width
  * towards the target where f does not rise with VCTRL
  let search_kind = 1
  if (search_last_f - search_prior_f) * (search_last_v - search_prior_v) > 0
    let search_secant = search_last_v - (search_last_f - search_target) * (search_last_v - search_prior_v) / (search_last_f - search_prior_f)
  else
    let search_move = 2 * abs(search_end_b - search_end_a)
    if search_last_f < search_target
      let search_secant = search_last_v + search_move
    else
      let search_secant = search_last_v - search_move
    end
  end

  if (search_has_low = 1) and (search_has_high = 1)
    let search_next = search_secant
    if (search_secant <= search_low_v) or (search_secant >= search_high_v)
      if search_bisections < search_bisect
        let search_next = (search_low_v + search_high_v) / 2
        let search_kind = 2
      else
        let search_next = search_low_v + (search_target - search_low_f) * (search_high_v - search_low_v) / (search_high_f - search_low_f)
      end
    end
  else
    let search_next = search_secant
    if search_next > search_last_v + search_reach
      let search_next = search_last_v + search_reach
    end
    if search_next < search_last_v - search_reach
      let search_next = search_last_v - search_reach
    end
    if search_next > search_vmax
      let search_next = search_vmax
    end
    if search_next < search_vmin
      let search_next = search_vmin
    end
    * a step pinned at the edge of the window learns nothing new
    if abs(search_next - search_last_v) < 1u
      break
    end
  end

  if search_kind = 2
    let search_bisections = search_bisections + 1
  else
    let search_secants = search_secants + 1
  end
end

* the block is left at the best point for the runs that follow
alter vctrl dc = $&search_best_v
let search_best_mhz = search_best_f / 1e6
echo "search ends at step $&search_best_step of $&search_steps ($&search_secants secant, $&search_bisections bisection), $&search_best_v V gives $&search_best_mhz MHz, converged $&search_converged"
print search_steps
print search_best_step
