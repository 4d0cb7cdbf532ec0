* adc_clock
* written by sulvo for kit sky130

.subckt starved_stage_end1 VDD VSS
xmdn VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1.5 ad=0.57 as=0.57 pd=4.57 ps=4.57
xmdp VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.71 as=1.71 pd=12.57 ps=12.57
.ends starved_stage_end1

.subckt starved_stage_end0 VDD VSS
xmdn VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1.5 ad=0.57 as=0.57 pd=4.57 ps=4.57
xmdp VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.71 as=1.71 pd=12.57 ps=12.57
.ends starved_stage_end0

.subckt starved_stage_end0_flip VDD VSS
xmdn VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1.5 ad=0.57 as=0.57 pd=4.57 ps=4.57
xmdp VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.71 as=1.71 pd=12.57 ps=12.57
.ends starved_stage_end0_flip

.subckt starved_stage_end1_flip VDD VSS
xmdn VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1.5 ad=0.57 as=0.57 pd=4.57 ps=4.57
xmdp VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.71 as=1.71 pd=12.57 ps=12.57
.ends starved_stage_end1_flip

.subckt starved_stage IN OUT LD VBP VBN VDD VSS
xmncs0 ns VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1.5 ad=0.57 as=0.57 pd=4.57 ps=4.57
xmncs1 ns VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1.5 ad=0.57 as=0.57 pd=4.57 ps=4.57
xmpcs0 ps VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.71 as=1.71 pd=12.57 ps=12.57
xmpcs1 ps VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.71 as=1.71 pd=12.57 ps=12.57
xmn OUT IN ns VSS sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.3135 as=0.3135 pd=2.77 ps=2.77
xmp OUT IN ps VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.855 as=0.855 pd=6.57 ps=6.57
xmln LD OUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
xmlp LD OUT VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.2394 pd=2.25 ps=2.25
.ends starved_stage

.subckt starved_stage_ref IN OUT LD VBP VBN VDD VSS NS PS NR PR
xmncs0 NS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1.5 ad=0.57 as=0.57 pd=4.57 ps=4.57
xmrn NR VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1.5 ad=0.57 as=0.57 pd=4.57 ps=4.57
xmpcs0 PS VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.71 as=1.71 pd=12.57 ps=12.57
xmrp PR VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.71 as=1.71 pd=12.57 ps=12.57
xmn OUT IN NS VSS sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.3135 as=0.3135 pd=2.77 ps=2.77
xmp OUT IN PS VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.855 as=0.855 pd=6.57 ps=6.57
xmln LD OUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
xmlp LD OUT VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.2394 pd=2.25 ps=2.25
.ends starved_stage_ref

.subckt starved_stage_flip IN OUT LD VBP VBN VDD VSS
xmncs0 ns VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1.5 ad=0.57 as=0.57 pd=4.57 ps=4.57
xmncs1 ns VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1.5 ad=0.57 as=0.57 pd=4.57 ps=4.57
xmpcs0 ps VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.71 as=1.71 pd=12.57 ps=12.57
xmpcs1 ps VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.71 as=1.71 pd=12.57 ps=12.57
xmn OUT IN ns VSS sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.3135 as=0.3135 pd=2.77 ps=2.77
xmp OUT IN ps VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.855 as=0.855 pd=6.57 ps=6.57
xmln LD OUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
xmlp LD OUT VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.2394 pd=2.25 ps=2.25
.ends starved_stage_flip

.subckt starved_stage_spare_flip NX PX NR PR VBP VBN VDD VSS
xmxn NX VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1.5 ad=0.57 as=0.57 pd=4.57 ps=4.57
xmrn NR VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1.5 ad=0.57 as=0.57 pd=4.57 ps=4.57
xmxp PX VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.71 as=1.71 pd=12.57 ps=12.57
xmrp PR VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.71 as=1.71 pd=12.57 ps=12.57
.ends starved_stage_spare_flip

.subckt ring_core VDD VSS VBP VBN OSC OSCB PREF NREF
xend1_left VDD VSS starved_stage_end1
xend1_right VDD VSS starved_stage_end0
xend2_left VDD VSS starved_stage_end0_flip
xend2_right VDD VSS starved_stage_end1_flip
xs1 OSC n1 ld1 VBP VBN VDD VSS starved_stage
xs2 n1 n2 ld2 VBP VBN VDD VSS starved_stage
xs3 n2 n3 ld3 VBP VBN VDD VSS starved_stage
xs4 n3 n4 ld4 VBP VBN VDD VSS nsx psx NREF PREF starved_stage_ref
xs5 n4 n5 ld5 VBP VBN VDD VSS starved_stage
xs6 n5 n6 ld6 VBP VBN VDD VSS starved_stage
xs7 n6 n7 ld7 VBP VBN VDD VSS starved_stage
xs8 n7 n8 ld8 VBP VBN VDD VSS starved_stage_flip
xs9 n8 n9 ld9 VBP VBN VDD VSS starved_stage_flip
xs10 n9 n10 ld10 VBP VBN VDD VSS starved_stage_flip
xs11 n10 n11 ld11 VBP VBN VDD VSS starved_stage_flip
xs12 n11 n12 ld12 VBP VBN VDD VSS starved_stage_flip
xs13 n12 OSC OSCB VBP VBN VDD VSS starved_stage_flip
xspare nsx psx NREF PREF VBP VBN VDD VSS starved_stage_spare_flip
.ends ring_core

.subckt out_buffer A Y VDD VSS
xmon_0 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.2394 pd=1.12 ps=2.25
xmon_1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.2394 pd=1.12 ps=2.25
xmop_0 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.2352 as=0.4788 pd=1.96 ps=3.93
xmop_1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.2352 as=0.4788 pd=1.96 ps=3.93
.ends out_buffer

.subckt bias_block_outputs VDD p2 vcn VBP
xd0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=1.5 ad=0.855 as=0.855 pd=6.57 ps=6.57
xa1 p2 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=1.5 ad=0.855 as=0.855 pd=6.57 ps=6.57
xa2 p2 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=1.5 ad=0.855 as=0.855 pd=6.57 ps=6.57
xb3 vcn VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=1.5 ad=0.855 as=0.855 pd=6.57 ps=6.57
xa4 p2 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=1.5 ad=0.855 as=0.855 pd=6.57 ps=6.57
xa5 p2 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=1.5 ad=0.855 as=0.855 pd=6.57 ps=6.57
xd6 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=1.5 ad=0.855 as=0.855 pd=6.57 ps=6.57
.ends bias_block_outputs

.subckt bias_block VCTRL VBP VBN VDD VSS P1 N1
xmbp vcp vcp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=5 ad=0.1425 as=0.1425 pd=1.57 ps=1.57
xmopc_0 VBN vcp p2 VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=0.84 as=1.71 pd=6.28 ps=12.57
xmopc_1 VBN vcp p2 VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=0.84 as=1.71 pd=6.28 ps=12.57
xmrpc_0 VBP vcp P1 VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=0.84 as=1.71 pd=6.28 ps=12.57
xmrpc_1 VBP vcp P1 VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=0.84 as=1.71 pd=6.28 ps=12.57
xmrnc_0 VBN vcn N1 VSS sky130_fd_pr__nfet_01v8 w=2 l=1.5 ad=0.28 as=0.57 pd=2.28 ps=4.57
xmrnc_1 VBN vcn N1 VSS sky130_fd_pr__nfet_01v8 w=2 l=1.5 ad=0.28 as=0.57 pd=2.28 ps=4.57
xmcn vcn vcn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
xmbn vcp VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1.5 ad=0.1425 as=0.1425 pd=1.57 ps=1.57
xoutputs VDD p2 vcn VBP bias_block_outputs
xmvi_0 VBP VCTRL sd VSS sky130_fd_pr__nfet_01v8 w=5.6 l=1 ad=0.784 as=1.596 pd=5.88 ps=11.77
xmvi_1 VBP VCTRL sd VSS sky130_fd_pr__nfet_01v8 w=5.6 l=1 ad=0.784 as=1.596 pd=5.88 ps=11.77
xmdegc_0 sd VCTRL VSS VSS sky130_fd_pr__nfet_01v8 w=2.36 l=2 ad=0.3304 as=0.6726 pd=2.64 ps=5.29
xmdegc_1 sd VCTRL VSS VSS sky130_fd_pr__nfet_01v8 w=2.36 l=2 ad=0.3304 as=0.6726 pd=2.64 ps=5.29
xmssw vcp su VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
xmsdn su VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
xmspn su VBN sx VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
xmspb sx VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
.ends bias_block

.subckt adc_clock VDD VSS VSUB VCTRL OUT
xring VDD VSS VBP VBN OSC OSCB PREF NREF ring_core
xbuffer OSCB OUT VDD VSS out_buffer
xbias VCTRL VBP VBN VDD VSS PREF NREF bias_block
.ends adc_clock

.end
