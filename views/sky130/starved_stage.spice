* starved_stage
* written by sulvo for kit sky130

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

.end
