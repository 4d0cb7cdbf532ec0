* mismatch_block.spice  flat block of stand-in MOS and an ideal VCO
* The two PMOS units on pref and the NMOS units of stages 1 and 2 set
* ln f = ln(200 MHz VCTRL / V) + 2 (v(pref) - 1) - 0.25 (v(ns1) + v(ns2) - 2.6).
* A delvto of dv on both units of a group moves ln f by +4 dv for the
* PMOS, which grow stronger, and by -0.5 dv for the NMOS, which grow weaker.
* X5 is a dummy and X6 has a pattern without a name and no effect on f.
.subckt adc_clock VDD VSS VSUB VCTRL OUT
X1 pref vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
X2 pref vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
X3 xring_xs1_ns vbn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
X4 xring_xs2_ns vbn VSS VSS sky130_fd_pr__nfet_01v8
+ w=2 l=0.5
X5 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
X6 xbias_spare vbn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
vbias_p vbp     VSS     1.3
vbias_n vbn     VSS     0.5
rpref   pref    VSS     1Meg
rns1    xring_xs1_ns VDD 1Meg
rns2    xring_xs2_ns VDD 1Meg
rspare  xbias_spare  VDD 1Meg
bfreq   freq    VSS     v = 200e6 * v(VCTRL, VSS) * exp(2 * (v(pref, VSS) - 1)
+                           - 0.25 * (v(xring_xs1_ns, VSS) + v(xring_xs2_ns, VSS) - 2.6))
bphase  VSS     osc     i = time > 0 ? v(freq, VSS) : 0
rphase  osc     VSS     1e9
cphase  osc     VSS     1
bout    OUT     VSS     v = v(VDD, VSS) / 2 * (1 + sin(2 * pi * v(osc, VSS)))
.ends adc_clock
