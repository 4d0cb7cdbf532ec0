* edges_block.spice  flat netlist of two ring stages and the output buffer
* Stage 6 is plain: its starving PMOS is two units with the ps net as drain
* and as source, so both orders of the terminals are met. Stage 5 drives
* the first inverter of the output buffer (oscb).
.subckt adc_clock VDD VSS VSUB VCTRL OUT
X1 xring_xs6_ps vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=1.71 pd=12.57 as=1.71 ps=12.57 w=6 l=1.5
X2 VDD vbp xring_xs6_ps VDD sky130_fd_pr__pfet_01v8_lvt ad=1.71 pd=12.57 as=1.71 ps=12.57 w=6 l=1.5
X3 xring_n6 xring_n5 xring_xs6_ps VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15
X4 xring_xs6_ns xring_n5 xring_n6 VSS sky130_fd_pr__nfet_01v8 w=1.1 l=0.15
X5 xring_xs6_ns vbn VSS VSS sky130_fd_pr__nfet_01v8
+ w=2 l=1.5
X6 VSS vbn xring_xs6_ns VSS sky130_fd_pr__nfet_01v8 w=2 l=1.5
X7 xring_n5 xring_n4 xring_xs5_ps VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15
X8 xring_n5 xring_n4 xring_xs5_ns VSS sky130_fd_pr__nfet_01v8 w=1.1 l=0.15
X9 xring_xs5_ps vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5
X10 xring_xs5_ns vbn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1.5
X11 oscb xring_n5 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
X12 OUT oscb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
C1 xring_n6 VSS 2f
.ends adc_clock
