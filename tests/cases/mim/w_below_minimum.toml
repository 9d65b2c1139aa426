# a unit just under the 2 um of Magic's device generator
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
capacitors = [4]
w = 1.995
l = 5
pattern = "array"
current_ma = 0.01
