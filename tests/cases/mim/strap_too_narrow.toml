# a strap width that the caller fixes too narrow for 2 mA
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
w = 20
l = 20
pattern = "array"
current_ma = 2
strap_width = 0.38
