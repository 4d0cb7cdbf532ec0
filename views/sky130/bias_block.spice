* bias_block
* written by sulvo for kit sky130

.subckt bias_block_outputs VDD p2 vcn VBP
xd0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.14 as=1.14 pd=8.57 ps=8.57
xa1 p2 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.14 as=1.14 pd=8.57 ps=8.57
xb2 vcn VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.14 as=1.14 pd=8.57 ps=8.57
xa3 p2 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.14 as=1.14 pd=8.57 ps=8.57
xd4 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.14 as=1.14 pd=8.57 ps=8.57
.ends bias_block_outputs

.subckt bias_block VCTRL VBP VBN VDD VSS P1 N1
xmbp vcp vcp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.285 as=0.285 pd=2.57 ps=2.57
xmopc_0 VBN vcp p2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=0.56 as=1.14 pd=4.28 ps=8.57
xmopc_1 VBN vcp p2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=0.56 as=1.14 pd=4.28 ps=8.57
xmrpc_0 VBP vcp P1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=0.56 as=1.14 pd=4.28 ps=8.57
xmrpc_1 VBP vcp P1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=0.56 as=1.14 pd=4.28 ps=8.57
xmrnc_0 VBN vcn N1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.28 as=0.57 pd=2.28 ps=4.57
xmrnc_1 VBN vcn N1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.28 as=0.57 pd=2.28 ps=4.57
xmcn vcn vcn VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=1.5 ad=0.2394 as=0.2394 pd=2.25 ps=2.25
xmbn vcp VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.57 as=0.57 pd=4.57 ps=4.57
xoutputs VDD p2 vcn VBP bias_block_outputs
xmvi_0 VBP VCTRL sd VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.5 ad=0.392 as=0.798 pd=3.08 ps=6.17
xmvi_1 VBP VCTRL sd VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.5 ad=0.392 as=0.798 pd=3.08 ps=6.17
xmdegc_0 sd VCTRL VSS VSS sky130_fd_pr__nfet_01v8 w=1.18 l=1 ad=0.1652 as=0.3363 pd=1.46 ps=2.93
xmdegc_1 sd VCTRL VSS VSS sky130_fd_pr__nfet_01v8 w=1.18 l=1 ad=0.1652 as=0.3363 pd=1.46 ps=2.93
.ends bias_block

.end
