# a ratio without the units of its step
[[cell]]
name = "good"
primitive = "mim_array"
capacitors = [4]
w = 5
l = 5
pattern = "array"
current_ma = 0.01

[[cell]]
name = "bad"
primitive = "mim_array"
capacitors = "1:1"
w = 5
l = 5
pattern = "common_centroid"
current_ma = 0.01
