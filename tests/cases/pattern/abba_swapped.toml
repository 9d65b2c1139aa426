# ABBA stated, with the gates of its first two fingers swapped
cell = "abba_swapped"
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
gates = ["S", "GB", "GA", "GB", "GA", "S"]
stripes = ["DA", "DA", "S", "DB", "S", "DA", "DA"]
