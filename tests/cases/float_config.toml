[sky130]
stages = 13
wn = 420
wp = 840.5
