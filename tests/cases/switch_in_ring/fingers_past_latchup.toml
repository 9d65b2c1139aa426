[[cell]]
name = "bad"
primitive = "switch_in_ring"
device = "nfet_g5v0d10v5"
w = 98.9
l = 1.0
fingers = 5
current_ma = 192.926
