* pair_nfet_abba_w2000_l150
* written by sulvo for kit sky130

.subckt pair_nfet_abba_w2000_l150_units S DA DB GA GB B
xd0 S S S B sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.57 as=0.57 pd=4.57 ps=4.57
xa1 DA GA S B sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.57 as=0.57 pd=4.57 ps=4.57
xb2 DB GB S B sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.57 as=0.57 pd=4.57 ps=4.57
xb3 DB GB S B sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.57 as=0.57 pd=4.57 ps=4.57
xa4 DA GA S B sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.57 as=0.57 pd=4.57 ps=4.57
xd5 S S S B sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.57 as=0.57 pd=4.57 ps=4.57
.ends pair_nfet_abba_w2000_l150_units

.subckt pair_nfet_abba_w2000_l150 GA GB DA DB S B
xcore S DA DB GA GB B pair_nfet_abba_w2000_l150_units
.ends pair_nfet_abba_w2000_l150

.end
