[[cell]]
name = "bad"
primitive = "switch_in_ring"
device = "nfet_g5v0d10v5"
w = 10
l = 0.5
fingers = 4
current_ma = 38
ring_width = 0.41
