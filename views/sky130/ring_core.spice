* ring_core
* written by sulvo for kit sky130

.subckt starved_stage IN OUT VBP VBN VDD VSS
xmncs ns VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5
xmn OUT IN ns VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmp OUT IN ps VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xmpcs_0 ps VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
xmpcs_1 ps VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
.ends starved_stage

.subckt ring_core VDD VSS VBP VBN OSC
xs1 OSC n1 VBP VBN VDD VSS starved_stage
xs2 n1 n2 VBP VBN VDD VSS starved_stage
xs3 n2 n3 VBP VBN VDD VSS starved_stage
xs4 n3 n4 VBP VBN VDD VSS starved_stage
xs5 n4 n5 VBP VBN VDD VSS starved_stage
xs6 n5 n6 VBP VBN VDD VSS starved_stage
xs7 n6 n7 VBP VBN VDD VSS starved_stage
xs8 n7 n8 VBP VBN VDD VSS starved_stage
xs9 n8 n9 VBP VBN VDD VSS starved_stage
xs10 n9 n10 VBP VBN VDD VSS starved_stage
xs11 n10 n11 VBP VBN VDD VSS starved_stage
xs12 n11 n12 VBP VBN VDD VSS starved_stage
xs13 n12 OSC VBP VBN VDD VSS starved_stage
.ends ring_core

.end
