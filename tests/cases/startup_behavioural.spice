* startup_behavioural.spice  ideal ring in place of adc_clock for the start-up bench
* f = fixture_f min(VCTRL / 1.62, 1) min(VDD / 1.8, 1), for VDD = 1.8 V,
* so the ring runs at fixture_f once VDD and VCTRL are up. OSC holds the
* phase in cycles, counted from t = 0, and RPHASE only gives it a DC path.
* OUT crosses VDD/2 upwards a quarter cycle after each whole cycle.
.subckt adc_clock VDD VSS VSUB VCTRL OUT
bfreq   freq    VSS     v = fixture_f * min(max(v(VCTRL, VSS) / 1.62, 0), 1) * min(max(v(VDD, VSS) / 1.8, 0), 1)
bphase  VSS     osc     i = time > 0 ? v(freq, VSS) : 0
rphase  osc     VSS     1e9
cphase  osc     VSS     1
bout    OUT     VSS     v = v(VDD, VSS) / 2 * (1 - cos(2 * pi * v(osc, VSS)))
.ends adc_clock
