| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| f at the bottom of the control window (VCTRL = 0.1 VDD) | at most 100 | 90.00 | MHz | ff_125 | 0.00 | 90.00 | met |
| f at the top of the control window (VCTRL = 0.9 VDD) | at least 300 | 312.00 | MHz | ss_m40 | 312.00 | 570.00 | met |
| steps of the 33-point VCTRL grid in which f falls | at most 0 | 0.00 |  | tt_27 | 0.00 | 0.00 | met |
| largest over smallest Kvco among the grid steps inside 100 to 300 MHz | at most 4 | 3.00 |  | ss_m40 | 2.00 | 3.00 | met |
| supply pushing from VDD -5 % to +5 % at the 200 MHz point | at least -0.5, at most 0.5 | -0.60 |  | ss_m40 | -0.60 | 0.30 | missed |
| mean supply current of the whole block at the 300 MHz point | at most 500 | 400.00 | uA | ff_125 | 200.00 | 400.00 | met |
| local mismatch sigma(f)/f over 40 fixed-seed samples | at most 0.015 | 0.02 |  | tt_27 | 0.02 | 0.02 | missed |
| f without mismatch at the 200 MHz point, in every sample | at least 198, at most 202 | 200.00 | MHz | tt_27 sample 1 | 200.00 | 200.00 | met |
| f at the top of the control window (VCTRL = 0.9 VDD), 2 us after VDD and VCTRL ramp up together from 0 V in 10 ns, with no initial condition | at least 300 | 312.00 | MHz | ss_m40 | 312.00 | 570.00 | met |
| f at VCTRL = 0.9 VDD, 2 us after VCTRL is raised in 20 ns from 0.1 VDD, where the block has rested from its operating point | at least 300 | 312.00 | MHz | ss_m40 | 312.00 | 570.00 | met |
| bounding box of the block, guard ring included | at most 10000 | 2790.55 | um2 | the bounding box of adc_clock | 2790.55 | 2790.55 | met |
| stretch: supply pushing at most 0.2 in magnitude | at least -0.2, at most 0.2 | 0.10 |  | tt_27 | 0.10 | 0.10 | met (stretch) |
| stretch: (f schematic - f extracted) / f schematic at 200 MHz | at most 10 | 5.00 | % | tt_27 | 5.00 | 5.00 | met (stretch) |
| stretch: rms period jitter at 200 MHz | no limit |  | ps |  |  |  | not measured (stretch) |
