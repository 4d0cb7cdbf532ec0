[sky130
wn = 420
