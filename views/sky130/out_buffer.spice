* out_buffer
* written by sulvo for kit sky130

.subckt out_buffer A Y VDD VSS
xmon_0 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.2394 pd=1.12 ps=2.25
xmon_1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.2394 pd=1.12 ps=2.25
xmop_0 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.2352 as=0.4788 pd=1.96 ps=3.93
xmop_1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.2352 as=0.4788 pd=1.96 ps=3.93
.ends out_buffer

.end
