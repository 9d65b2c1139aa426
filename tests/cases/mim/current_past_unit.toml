# a unit current whose tabs are wider than the unit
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
w = 2
l = 2
pattern = "array"
current_ma = 10
