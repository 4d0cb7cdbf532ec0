* bias_block
* written by sulvo for kit sky130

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

.end
