# adc_clock fixture: three corners. Control window VCTRL 0.18 V to 1.62 V. OUT drives 50 fF in every bench.
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt_27"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_m40"
process = "ss"
vdd = 1.8
temp = -40

[[corner]]
name = "ff_125"
process = "ff"
vdd = 1.8
temp = 125

[[spec]]
name = "range_low"
figure = "range.f_low_mhz"
about = "f at the bottom of the control window (VCTRL = 0.1 VDD)"

[[spec]]
name = "range_high"
figure = "range.f_high_mhz"
about = "f at the top of the control window (VCTRL = 0.9 VDD)"

[[spec]]
name = "monotonic"
figure = "tune.steps_down"
about = "steps of the 33-point VCTRL grid in which f falls"

[[spec]]
name = "kvco_ratio"
figure = "tune.kvco_ratio"
about = "largest over smallest Kvco among the grid steps inside 100 to 300 MHz"

[[spec]]
name = "pushing"
figure = "push.pushing"
about = "supply pushing from VDD -5 % to +5 % at the 200 MHz point"

[[spec]]
name = "supply_current"
figure = "power.idd_ua"
about = "mean supply current of the whole block at the 300 MHz point"

[[spec]]
name = "mismatch"
figure = "mc.f_mhz"
about = "local mismatch sigma(f)/f over 40 fixed-seed samples"

[[spec]]
name = "mismatch_point"
figure = "mc.f_point_mhz"
about = "f without mismatch at the 200 MHz point, in every sample"

[[spec]]
name = "range_high_powerup"
figure = "startup.f_powerup_mhz"
min = 300
unit = "MHz"
about = "f at the top of the control window (VCTRL = 0.9 VDD), 2 us after VDD and VCTRL ramp up together from 0 V in 10 ns, with no initial condition"

[[spec]]
name = "range_high_from_bottom"
figure = "startup.f_from_bottom_mhz"
min = 300
unit = "MHz"
about = "f at VCTRL = 0.9 VDD, 2 us after VCTRL is raised in 20 ns from 0.1 VDD, where the block has rested from its operating point"

[[spec]]
name = "area"
figure = "adc_clock.area_um2"
about = "bounding box of the block, guard ring included"

[[spec]]
name = "pushing_tight"
figure = "push.pushing"
about = "stretch: supply pushing at most 0.2 in magnitude"
stretch = true

[[spec]]
name = "extraction_drop"
figure = "drop.drop_pct"
about = "stretch: (f schematic - f extracted) / f schematic at 200 MHz"
stretch = true

[[spec]]
name = "jitter"
figure = "jitter.period_jitter_ps"
about = "stretch: rms period jitter at 200 MHz"
stretch = true
