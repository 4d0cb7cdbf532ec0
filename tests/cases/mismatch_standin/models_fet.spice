* models_fet.spice  stand-in MOS for the mismatch budget tests
* Each stand-in passes 1 uA/V of gate overdrive from source to drain, and
* delvto lowers that overdrive as a threshold rise would, so the budget
* testbench shifts it exactly as on the kit's subcircuits.
.subckt sky130_fd_pr__pfet_01v8_lvt d g s b mult=1
.param l = 1 w = 1
+ delvto = {sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
bunit   s   d   i = 1u * (v(s, g) + {delvto})
.ends sky130_fd_pr__pfet_01v8_lvt

.subckt sky130_fd_pr__nfet_01v8 d g s b mult=1
.param l = 1 w = 1
+ delvto = {sw_mm_vth0_sky130_fd_pr__nfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
bunit   d   s   i = 1u * (v(g, s) - {delvto})
.ends sky130_fd_pr__nfet_01v8
