# ABBA of one finger a unit with a dummy at each end
cell = "abba"
length = 500
width = 2000
sd = 400

[record]
pattern = "abba"
centroid_devices = ["A", "B"]
rows = [["dummy", "A", "B", "B", "A", "dummy"]]

[record.devices]
A = {gate = "GA", drain = "DA", source = "S"}
B = {gate = "GB", drain = "DB", source = "S"}

[[row]]
gates = ["S", "GA", "GB", "GB", "GA", "S"]
stripes = ["DA", "DA", "S", "DB", "S", "DA", "DA"]
