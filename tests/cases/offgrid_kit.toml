name = "offgrid_kit"
grid = 5
vdd  = 1.8

[layers]
diff = [65, 20]

[rules]
diff_width = { value = 152, rule = "difftap.1" }

[devices.nfet]
model    = "nfet"
polarity = "n"
min_w    = 420
min_l    = 150

[models]
library = "none"

[lef]
met1 = "met1"
