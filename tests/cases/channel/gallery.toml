# one small device, whose current is checked against the channel table
[[cell]]
name = "dev_small"
primitive = "device"
device = "nfet_g5v0d10v5"
w = 2
l = 1
fingers = 2
current_ma = 0.1
