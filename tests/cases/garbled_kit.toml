name = "garbled_kit"
grid = 5
vdd = 1.8
[layers
diff = [65, 20]
