[[cell]]
name = "ring"
primitive = "guard_ring"

[[cell]]
name = "pa"
primitive = "differential_pair"
