* tune.sp  adc_clock frequency over the 33-point control grid
* ==========================================================================
* VCTRL steps from 0.1 VDD to 0.9 VDD in 32 equal steps, one fixed-window
* transient each (3 settling and 5 counted periods of the 50 MHz floor).
* python3 -m sulvo.bench tune reads the waveforms and prints steps_down and
* kvco_ratio.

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

* vectors made here stay in the const plot, which destroy all keeps
let index = 0
while index < 33
  let level = supply * (0.1 + 0.8 * index / 32)
  alter vctrl dc = $&level
  tran 10p $&window_stop $&window_start 10p
  set number = "$&index"
  if index < 10
    wrdata tune_0{$number}.txt v(out) v(vctrl) v(vdd)
  else
    wrdata tune_{$number}.txt v(out) v(vctrl) v(vdd)
  end
  destroy all
  let index = index + 1
end
.endc

.end
