# an n-tap ring whose diffusion is closed but whose n-well ring is cut through on the right
cell = "nwell_ring_well_cut"
rings = [{name = "guard", kind = "nwell", boxes_nm = [[330, 330, 9670, 4670]], outer_nm = [-500, -500, 10500, 5500]}]

[[box]]
layer = "tap"
at = [-500, -500, 10500, 5500]
[[erase]]
layer = "tap"
at = [0, 0, 10000, 5000]
[[box]]
layer = "nsdm"
at = [-625, -625, 10625, 5625]
[[erase]]
layer = "nsdm"
at = [125, 125, 9875, 4875]
[[box]]
layer = "nwell"
at = [-830, -830, 10830, 5830]
[[erase]]
layer = "nwell"
at = [330, 330, 9670, 4670]
[[erase]]
layer = "nwell"
at = [9600, 2000, 11000, 3000]
