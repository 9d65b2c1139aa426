# the primitive instances of the flow's example block, an inverter of two devices
[[cell]]
name = "demo_n"
primitive = "device"
device = "nfet_g5v0d10v5"
w = 2
l = 0.5
fingers = 2
current_ma = 0.1

[[cell]]
name = "demo_p"
primitive = "device"
device = "pfet_g5v0d10v5"
w = 4
l = 0.5
fingers = 2
current_ma = 0.1
