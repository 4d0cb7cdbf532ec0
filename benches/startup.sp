* startup.sp  adc_clock start-up after a power-up, a rest and a power cycle
* ==========================================================================
* Three transients, each read over the 50 ns before 2 us have passed since
* its last supply or control step. The power-up ramps VDD and VCTRL
* (0.9 VDD) from 0 V in 10 ns with no initial condition. The rest starts
* from the operating point at VCTRL = 0.1 VDD and raises VCTRL to 0.9 VDD
* in 20 ns after 100 ns. The power cycle starts from the operating point
* at 0.9 VDD, runs the ring for 100 ns, takes VDD to 0 V in 100 ns, holds
* it off for 1 us and brings it back in 100 ns, with VCTRL held at
* 0.9 VDD. python3 -m sulvo.bench.startup reads the waveforms and prints
* the figures.

vdd     vdd     0   pwl(0 0 10n {vdd})
vctrl   vctrl   0   pwl(0 0 10n {0.9 * vdd})
xdut    vdd 0 0 vctrl out   adc_clock
cload   out     0   50f

* ngspice keeps one maximum step for a whole transient, so the runs step
* by up to 100 ps, and this 23 GHz sine on an RC of its own holds the
* step under 10 ps from 5 ns before each window. The sine is flat until
* its delay. 100 ps must not hold a whole number of its half periods, or
* steps of 100 ps from the delay would land on its zero crossings and
* see it flat while OUT is flat too. The post script checks every step
* of the window.
vpace   pace    0   sin(0 1 23g 1)
rpace   pace    paced   100
cpace   paced   0   1p

* OSC is held low for the operating points and released at t = 0, as in
* the other benches; the power-up has no operating point and starts at 0 V.
.ic v(xdut.osc)=0
.csparam startup_supply = {vdd}

.control
set num_threads=1
set wr_vecnames

* --------------------------------------------------------------------------
* timing
* --------------------------------------------------------------------------
* Every time is worked out before the first run, because destroy all
* removes what a run's plot holds.
let supply          = startup_supply
let top             = 0.9 * supply
let bottom          = 0.1 * supply
let startup_step    = 100p
let startup_window  = 50n
let startup_pace    = 5n
let startup_ramp    = 10n
let startup_rise    = 20n
let startup_rest    = 100n
let startup_run     = 100n
let startup_edge    = 100n
let startup_off     = 1u
let startup_wait    = 2u

let powerup_ramp_end = startup_ramp
let powerup_stop     = powerup_ramp_end + startup_wait
let powerup_pace     = powerup_stop - startup_window - startup_pace
let rest_rise_start  = startup_rest
let rest_rise_end    = rest_rise_start + startup_rise
let rest_stop        = rest_rise_end + startup_wait
let rest_pace        = rest_stop - startup_window - startup_pace
let cycle_down       = startup_run
let cycle_off        = cycle_down + startup_edge
let cycle_on         = cycle_off + startup_off
let cycle_ramp_end   = cycle_on + startup_edge
let cycle_stop       = cycle_ramp_end + startup_wait
let cycle_pace       = cycle_stop - startup_window - startup_pace
print supply startup_step startup_window
print powerup_ramp_end powerup_stop
print rest_rise_start rest_rise_end rest_stop
print cycle_down cycle_off cycle_on cycle_ramp_end cycle_stop

* --------------------------------------------------------------------------
* power-up
* --------------------------------------------------------------------------
alter @vdd[pwl]   = [ 0 0 $&powerup_ramp_end $&supply ]
alter @vctrl[pwl] = [ 0 0 $&powerup_ramp_end $&top ]
alter @vpace[sin] = [ 0 1 23g $&powerup_pace ]
tran $&startup_step $&powerup_stop 0 $&startup_step uic
wrdata startup_powerup.txt v(out) v(vctrl) v(vdd)
destroy all

* --------------------------------------------------------------------------
* rest at the bottom of the window
* --------------------------------------------------------------------------
alter @vdd[pwl]   = [ 0 $&supply 1 $&supply ]
alter @vctrl[pwl] = [ 0 $&bottom $&rest_rise_start $&bottom $&rest_rise_end $&top ]
alter @vpace[sin] = [ 0 1 23g $&rest_pace ]
tran $&startup_step $&rest_stop 0 $&startup_step
wrdata startup_rest.txt v(out) v(vctrl) v(vdd)
destroy all

* --------------------------------------------------------------------------
* power cycle
* --------------------------------------------------------------------------
alter @vdd[pwl]   = [ 0 $&supply $&cycle_down $&supply $&cycle_off 0 $&cycle_on 0 $&cycle_ramp_end $&supply ]
alter @vctrl[pwl] = [ 0 $&top 1 $&top ]
alter @vpace[sin] = [ 0 1 23g $&cycle_pace ]
tran $&startup_step $&cycle_stop 0 $&startup_step
wrdata startup_cycle.txt v(out) v(vctrl) v(vdd)
destroy all
.endc

.end
