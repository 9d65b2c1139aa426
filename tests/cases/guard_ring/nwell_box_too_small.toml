[[cell]]
name = "bad"
primitive = "guard_ring"
kind = "nwell"
inner_width = 20
inner_height = 2.65
current_ma = 0.2
