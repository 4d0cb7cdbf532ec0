* vco_behavioural_mismatch.spice  ideal VCO whose f follows MC_MM_SWITCH
* The VCO of vco_behavioural.spice, with f scaled by 1 + MC_MM_SWITCH
* (fixture_shift + fixture_spread agauss(0, 1, 1)). The draw is made once
* per expansion of the cell, so the seed of the run chooses it.
.subckt adc_clock VDD VSS VSUB VCTRL OUT
.param fixture_draw = {1 + mc_mm_switch * (fixture_shift + fixture_spread * agauss(0, 1, 1))}
vprobe  vbp     VSS     {fixture_vbp}
bfreq   freq    VSS     v = fixture_limit * tanh(fixture_gain * max(v(VCTRL, VSS) - fixture_offset, 0) / fixture_limit)
+                           * (1 + fixture_pushing * (v(VDD, VSS) / 1.8 - 1)) * fixture_draw
bphase  VSS     osc     i = time > 0 ? v(freq, VSS) : 0
rphase  osc     VSS     1e9
cphase  osc     VSS     1
bout    OUT     VSS     v = v(VDD, VSS) / 2 * (1 + sin(2 * pi * v(osc, VSS)))
bdraw   VDD     VSS     i = 1p * v(VDD, VSS) * v(freq, VSS)
.ends adc_clock
