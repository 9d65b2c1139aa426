[[cell]]
name = "good"
primitive = "bridge_switch"
device = "nfet_g5v0d10v5"
w = 10
l = 0.5
fingers = 4
current_ma = 4

[[cell]]
name = "bad"
primitive = "bridge_switch"
device = "nfet_g5v0d10v5"
w = 10
l = 0.5
fingers = 4
