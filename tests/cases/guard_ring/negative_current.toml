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
primitive = "guard_ring"
kind = "nwell"
inner_width = 20
inner_height = 10
current_ma = -0.2
