* bias_block
* written by sulvo for kit sky130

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

.end
