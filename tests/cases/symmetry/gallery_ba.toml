[[cell]]
name = "pb"
primitive = "differential_pair"

[[cell]]
name = "pa"
primitive = "differential_pair"
