* range.sp  adc_clock frequency at both ends of the control window
* ==========================================================================
* Each transient has a fixed window of 3 settling and 5 counted periods of
* the 50 MHz floor, so a ring that crawls or stops still ends on time.
* python3 -m sulvo.bench range reads the waveforms and prints the figures.

vdd     vdd     0   {vdd}
vctrl   vctrl   0   {0.1 * vdd}
xdut    vdd 0 0 vctrl out   adc_clock
cload   out     0   50f

* The ring would rest at its metastable point, so OSC is held low for the
* operating point and released at t = 0.
.ic v(xdut.osc)=0

.control
set num_threads=1
let window_start = 60n
let window_stop  = 160n
print window_start
print window_stop
let supply = @vdd[dc]

* bottom of the window
tran 10p $&window_stop $&window_start 10p
wrdata range_low.txt v(out) v(vctrl) v(vdd)
destroy all

* top of the window
let level = 0.9 * supply
alter vctrl dc = $&level
tran 10p $&window_stop $&window_start 10p
wrdata range_high.txt v(out) v(vctrl) v(vdd)
.endc

.end
