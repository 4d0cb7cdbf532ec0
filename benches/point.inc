* point.inc  one transient in the window of its expected frequency
* ==========================================================================
* insert_search.py types these lines into a loop of a control block. The
* deck sets point_expected (Hz, 0 where nothing is expected), point_short
* (1 to try the window of point_expected first) and the variable
* point_name, which heads the printed window lines. The run's plot is
* left current for the deck's wrdata, and the deck destroys it before the
* next call, so the point_* results stay in the const plot.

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
