* bias_block
* written by sulvo for kit sky130

.subckt bias_block VCTRL VBP VBN VDD VSS
xmbp vcp vcp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1
xmopc_0 VBN vcp p2 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
xmopc_1 VBN vcp p2 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
xmrpc_0 VBP vcp p1 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
xmrpc_1 VBP vcp p1 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
xmrp_0 p1 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
xmrp_1 p1 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
xmop_0 p2 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
xmop_1 p2 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
xmcp_0 vcn VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
xmcp_1 vcn VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
xmrnc VBN vcn n1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
xmcn vcn vcn VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=1.5
xmrn n1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
xmbn vcp VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
xmvi VBP VCTRL sd VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.5
xmdeg sd VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1.18 l=1
.ends bias_block

.end
