* ring_core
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

.end
