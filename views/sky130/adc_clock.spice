* adc_clock
* written by sulvo for kit sky130

.subckt starved_stage IN OUT LD VBP VBN VDD VSS
xmncs_0 ns VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.28 as=0.57 pd=2.28 ps=4.57
xmncs_1 ns VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.28 as=0.57 pd=2.28 ps=4.57
xmn OUT IN ns VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.15675 as=0.15675 pd=1.67 ps=1.67
xmp OUT IN ps VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.4275 as=0.4275 pd=3.57 ps=3.57
xmpcs_0 ps VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=0.56 as=1.14 pd=4.28 ps=8.57
xmpcs_1 ps VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=0.56 as=1.14 pd=4.28 ps=8.57
xmln LD OUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
xmlp LD OUT VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.2394 pd=2.25 ps=2.25
.ends starved_stage

.subckt ring_core VDD VSS VBP VBN OSC OSCB
xs1 OSC n1 ld1 VBP VBN VDD VSS starved_stage
xs2 n1 n2 ld2 VBP VBN VDD VSS starved_stage
xs3 n2 n3 ld3 VBP VBN VDD VSS starved_stage
xs4 n3 n4 ld4 VBP VBN VDD VSS starved_stage
xs5 n4 n5 ld5 VBP VBN VDD VSS starved_stage
xs6 n5 n6 ld6 VBP VBN VDD VSS starved_stage
xs7 n6 n7 ld7 VBP VBN VDD VSS starved_stage
xs8 n7 n8 ld8 VBP VBN VDD VSS starved_stage
xs9 n8 n9 ld9 VBP VBN VDD VSS starved_stage
xs10 n9 n10 ld10 VBP VBN VDD VSS starved_stage
xs11 n10 n11 ld11 VBP VBN VDD VSS starved_stage
xs12 n11 n12 ld12 VBP VBN VDD VSS starved_stage
xs13 n12 OSC OSCB VBP VBN VDD VSS starved_stage
.ends ring_core

.subckt out_buffer A Y VDD VSS
xmon_0 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.2394 pd=1.12 ps=2.25
xmon_1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.2394 pd=1.12 ps=2.25
xmop_0 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.2352 as=0.4788 pd=1.96 ps=3.93
xmop_1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.2352 as=0.4788 pd=1.96 ps=3.93
.ends out_buffer

.subckt bias_block VCTRL VBP VBN VDD VSS
xmbp vcp vcp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.285 as=0.285 pd=2.57 ps=2.57
xmopc_0 VBN vcp p2 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.28 as=0.57 pd=2.28 ps=4.57
xmopc_1 VBN vcp p2 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.28 as=0.57 pd=2.28 ps=4.57
xmrpc_0 VBP vcp p1 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.28 as=0.57 pd=2.28 ps=4.57
xmrpc_1 VBP vcp p1 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.28 as=0.57 pd=2.28 ps=4.57
xmrp_0 p1 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.28 as=0.57 pd=2.28 ps=4.57
xmrp_1 p1 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.28 as=0.57 pd=2.28 ps=4.57
xmop_0 p2 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.28 as=0.57 pd=2.28 ps=4.57
xmop_1 p2 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.28 as=0.57 pd=2.28 ps=4.57
xmcp_0 vcn VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.28 as=0.57 pd=2.28 ps=4.57
xmcp_1 vcn VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.28 as=0.57 pd=2.28 ps=4.57
xmrnc VBN vcn n1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.57 as=0.57 pd=4.57 ps=4.57
xmcn vcn vcn VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=1.5 ad=0.2394 as=0.2394 pd=2.25 ps=2.25
xmrn n1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.57 as=0.57 pd=4.57 ps=4.57
xmbn vcp VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.57 as=0.57 pd=4.57 ps=4.57
xmvi VBP VCTRL sd VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.5 ad=0.798 as=0.798 pd=6.17 ps=6.17
xmdeg sd VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1.18 l=1 ad=0.3363 as=0.3363 pd=2.93 ps=2.93
.ends bias_block

.subckt adc_clock VDD VSS VSUB VCTRL OUT
xring VDD VSS VBP VBN OSC OSCB ring_core
xbuffer OSCB OUT VDD VSS out_buffer
xbias VCTRL VBP VBN VDD VSS bias_block
.ends adc_clock

.end
