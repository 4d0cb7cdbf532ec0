name = "sky130"
grid = 5
vdd  = 1.8
