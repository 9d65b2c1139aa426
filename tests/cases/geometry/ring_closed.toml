# a 0.5 um p-tap ring around a 10 um by 5 um box
cell = "ring_closed"
rings = [{name = "guard", kind = "ptap", boxes_nm = [[0, 0, 10000, 5000]], outer_nm = [-500, -500, 10500, 5500]}]

[[box]]
layer = "tap"
at = [-500, -500, 10500, 0]
[[box]]
layer = "tap"
at = [-500, 5000, 10500, 5500]
[[box]]
layer = "tap"
at = [-500, 0, 0, 5000]
[[box]]
layer = "tap"
at = [10000, 0, 10500, 5000]
[[box]]
layer = "psdm"
at = [-625, -625, 10625, 5625]
[[erase]]
layer = "psdm"
at = [125, 125, 9875, 4875]
