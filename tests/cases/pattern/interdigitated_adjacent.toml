# the same mirror drawn and stated as ABBA, whose two units of B lie side by side where ABAB spreads them
cell = "interdigitated_adjacent"
length = 500
width = 2000
sd = 400

[record]
pattern = "interdigitated"
centroid_devices = ["A", "B"]
centroid_held = false
unit_fingers = 2
rows = [["dummy", "A", "A", "B", "B", "B", "B", "A", "A", "dummy"]]

[record.devices]
A = {gate = "D1", drain = "D1", source = "S"}
B = {gate = "D1", drain = "D2", source = "S"}

[[row]]
gates = ["S", "D1", "D1", "D1", "D1", "D1", "D1", "D1", "D1", "S"]
stripes = ["S", "S", "D1", "S", "D2", "S", "D2", "S", "D1", "S", "S"]
