# ABBA of two fingers a unit stated, drawn as BBAABBAA: the first two units swapped
cell = "abba_units_swapped"
length = 500
width = 2000
sd = 400

[record]
pattern = "abba"
centroid_devices = ["A", "B"]
rows = [["dummy", "A", "A", "B", "B", "B", "B", "A", "A", "dummy"]]

[record.devices]
A = {gate = "GA", drain = "DA", source = "S"}
B = {gate = "GB", drain = "DB", source = "S"}

[[row]]
gates = ["S", "GB", "GB", "GA", "GA", "GB", "GB", "GA", "GA", "S"]
stripes = ["S", "S", "DB", "S", "DA", "S", "DB", "S", "DA", "S", "S"]
