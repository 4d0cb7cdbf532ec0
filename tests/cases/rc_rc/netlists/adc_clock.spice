* adc_clock, extracted by Magic
.subckt adc_clock VDD VSS VSUB VCTRL OUT
X4 VSS__label2xt93 osc__label5xt5 oscb__label6xt1 VSS__label2xt92 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Rw13 osc osc__label5xn0 0.532203
C0 osc VSS 1.2f
.ends
