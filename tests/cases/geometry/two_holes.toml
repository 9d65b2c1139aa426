# a body ring with a tap column between two finger groups, each group in its own hole
cell = "two_holes"
rings = [{name = "body", kind = "ptap", boxes_nm = [[0, 0, 4000, 5000], [5000, 0, 9000, 5000]], outer_nm = [-500, -500, 9500, 5500]}]

[[box]]
layer = "tap"
at = [-500, -500, 9500, 5500]
[[erase]]
layer = "tap"
at = [0, 0, 4000, 5000]
[[erase]]
layer = "tap"
at = [5000, 0, 9000, 5000]
[[box]]
layer = "psdm"
at = [-500, -500, 9500, 5500]
