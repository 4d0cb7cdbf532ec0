* adc_clock fixture netlist, a stand-in for the extracted one
.subckt adc_clock VDD VSS VSUB VCTRL OUT
.ends adc_clock
