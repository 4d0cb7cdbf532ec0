* vco_behavioural.spice  ideal VCO in place of adc_clock
* f = limit tanh(gain max(VCTRL - offset, 0) / limit) (1 + pushing (VDD / 1.8 - 1))
* with the fixture_* parameters that the test sets. OSC holds the phase in
* cycles, counted from t = 0, and RPHASE only gives it a DC path. VDD draws
* 1 pF VDD f, and VBP sits at a set voltage for the process probe.
.subckt adc_clock VDD VSS VSUB VCTRL OUT
vprobe  vbp     VSS     {fixture_vbp}
bfreq   freq    VSS     v = fixture_limit * tanh(fixture_gain * max(v(VCTRL, VSS) - fixture_offset, 0) / fixture_limit)
+                           * (1 + fixture_pushing * (v(VDD, VSS) / 1.8 - 1))
bphase  VSS     osc     i = time > 0 ? v(freq, VSS) : 0
rphase  osc     VSS     1e9
cphase  osc     VSS     1
bout    OUT     VSS     v = v(VDD, VSS) / 2 * (1 + sin(2 * pi * v(osc, VSS)))
bdraw   VDD     VSS     i = 1p * v(VDD, VSS) * v(freq, VSS)
.ends adc_clock
