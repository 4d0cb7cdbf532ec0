* startup_behavioural_stuck.spice  ideal ring in place of adc_clock that never starts
* The phase only advances with KICK, which has nothing but its capacitor
* and a leak to VSS, so OUT stays low in every run.
.subckt adc_clock VDD VSS VSUB VCTRL OUT
ckick   kick    VSS     1p
rkick   kick    VSS     1e12
bphase  VSS     osc     i = time > 0 ? fixture_f * v(kick, VSS) : 0
rphase  osc     VSS     1e9
cphase  osc     VSS     1
bout    OUT     VSS     v = v(VDD, VSS) / 2 * (1 - cos(2 * pi * v(osc, VSS)))
.ends adc_clock
