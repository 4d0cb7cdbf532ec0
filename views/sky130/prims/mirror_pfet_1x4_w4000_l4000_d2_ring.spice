* mirror_pfet_1x4_w4000_l4000_d2_ring
* written by sulvo for kit sky130

.subckt mirror_pfet_1x4_w4000_l4000_d2_ring_units S OUT IN B
xd0 S S S B sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.14 as=1.14 pd=8.57 ps=8.57
xd1 S S S B sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.14 as=1.14 pd=8.57 ps=8.57
xb2 OUT IN S B sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.14 as=1.14 pd=8.57 ps=8.57
xb3 OUT IN S B sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.14 as=1.14 pd=8.57 ps=8.57
xa4 IN IN S B sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.14 as=1.14 pd=8.57 ps=8.57
xb5 OUT IN S B sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.14 as=1.14 pd=8.57 ps=8.57
xb6 OUT IN S B sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.14 as=1.14 pd=8.57 ps=8.57
xd7 S S S B sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.14 as=1.14 pd=8.57 ps=8.57
xd8 S S S B sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.14 as=1.14 pd=8.57 ps=8.57
.ends mirror_pfet_1x4_w4000_l4000_d2_ring_units

.subckt mirror_pfet_1x4_w4000_l4000_d2_ring IN OUT S B
xcore S OUT IN B mirror_pfet_1x4_w4000_l4000_d2_ring_units
.ends mirror_pfet_1x4_w4000_l4000_d2_ring

.end
