# cross-quad of two fingers a unit in two rows
cell = "cross_quad"
length = 500
width = 2000
sd = 400

[record]
pattern = "cross_quad"
centroid_devices = ["A", "B"]
rows = [["dummy", "A", "A", "B", "B", "dummy"], ["dummy", "B", "B", "A", "A", "dummy"]]

[record.devices]
A = {gate = "GA", drain = "DA", source = "S"}
B = {gate = "GB", drain = "DB", source = "S"}

[[row]]
gates = ["S", "GA", "GA", "GB", "GB", "S"]
stripes = ["S", "S", "DA", "S", "DB", "S", "S"]

[[row]]
gates = ["S", "GB", "GB", "GA", "GA", "S"]
stripes = ["S", "S", "DB", "S", "DA", "S", "S"]
