* starved_stage
* written by sulvo for kit sky130

.subckt starved_stage IN OUT LD VBP VBN VDD VSS
xmncs_0 ns VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
xmncs_1 ns VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
xmn OUT IN ns VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
xmp OUT IN ps VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
xmpcs_0 ps VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
xmpcs_1 ps VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
xmln LD OUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmlp LD OUT VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends starved_stage

.end
