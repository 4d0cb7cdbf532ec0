* adc_clock, extracted by Magic
.subckt adc_clock VDD VSS VSUB VCTRL OUT
X4 VSS osc oscb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
C0 osc VSS 1.2f
.ends
