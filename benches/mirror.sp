* mirror.sp  1:4 NMOS mirror ratio at 10 uA in
* ==========================================================================
* OUT is held at the voltage of IN by a unity VCVS, so the output units
* see the drain voltage of the reference. vsense carries Iout into OUT.

vdd     vdd     0       {vdd}
iin     vdd     in      10u
eout    held    0       in      0   1
vsense  held    out     0
xdut    in out 0 0      mirror_nfet_1x4_w4000_l4000_d2_ring

.control
set num_threads=1
op
let ratio           = i(vsense) / @iin[dc]
let ratio_error_pct = (ratio / 4 - 1) * 100
print ratio
print ratio_error_pct
.endc

.end
