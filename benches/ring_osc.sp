* ring_osc.sp  extracted adc_clock ring core oscillation, tt 27 C
* ==========================================================================
* sulvo.readings.osc inserts the model library (.lib ... tt), the extracted
* ring_core and starved_stage netlists and their instances right below the
* title line. The instances follow the port order of those netlists.

* VBP = 1.05 V runs the ring at 187.3 MHz with an I_D of 54.3 uA, inside
* the 100 to 400 MHz band, and the reference units set VBN to 0.867 V
* (make osc KIT=sky130 at commit 930a162).

.temp 27
.param supply = 1.8
.param bias_p = 1.05

* --------------------------------------------------------------------------
* supply and bias
* --------------------------------------------------------------------------
vdd     vdd     0   {supply}
vbp     vbp     0   {bias_p}

* --------------------------------------------------------------------------
* ring under test (xring)
* --------------------------------------------------------------------------
* PREF and NREF are both tied to VBN, so the PMOS reference units feed the
* NMOS reference units as the diode of the NMOS mirror. VBN then carries the
* current that VBP sets, as the bias block's mirrors do, so the pull-down
* and pull-up currents that the hand estimate averages are about equal.

* The ring would rest at its metastable point, so OSC is held low for the
* operating point and released at t = 0.
.ic v(osc)=0

* --------------------------------------------------------------------------
* starving current fixtures (xpull_down, xpull_up)
* --------------------------------------------------------------------------
* IN high draws the pull-down current through Mn and Mncs, IN low the
* pull-up current through Mpcs and Mp, with OUT held at VDD/2 in both.
vpull_down  pd_out  0    {supply / 2}
vpull_up    pu_out  0    {supply / 2}

* --------------------------------------------------------------------------
* transient, 3 settling and 5 counted periods of the 50 MHz floor
* --------------------------------------------------------------------------
.control
set num_threads=1

let window_start = 60n
let window_stop  = 160n
tran 10p $&window_stop 0 10p

meas tran i_pd avg i(vpull_down) from=$&window_start to=$&window_stop
meas tran i_pu avg i(vpull_up)   from=$&window_start to=$&window_stop
let i_d = (abs(i_pd) + abs(i_pu)) / 2
meas tran vbn_level avg v(vbn) from=$&window_start to=$&window_stop

print window_start
print window_stop
print i_d
wrdata ring_osc.txt v(osc)
quit
.endc

.end
