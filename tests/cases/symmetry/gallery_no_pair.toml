[[cell]]
name = "ring"
primitive = "guard_ring"
