* mismatch_points.sp  points table of the mc bench, every corner at VCTRL = 1 V
* --- points table begins ---
*                        ss_m40  ss_27   ss_125  tt_m40  tt_27   tt_125  ff_m40  ff_27   ff_125
compose mc_points values 1.2     1.2     1.2     1.1     1       1.1     1.05    1.05    1.05
* --- points table ends ---
