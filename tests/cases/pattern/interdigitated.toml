# a 1:1 mirror interdigitated as ABAB in units of two fingers, gate on D1
cell = "interdigitated"
length = 500
width = 2000
sd = 400

[record]
pattern = "interdigitated"
centroid_devices = ["A", "B"]
centroid_held = false
unit_fingers = 2
rows = [["dummy", "A", "A", "B", "B", "A", "A", "B", "B", "dummy"]]

[record.devices]
A = {gate = "D1", drain = "D1", source = "S"}
B = {gate = "D1", drain = "D2", source = "S"}

[[row]]
gates = ["S", "D1", "D1", "D1", "D1", "D1", "D1", "D1", "D1", "S"]
stripes = ["S", "S", "D1", "S", "D2", "S", "D1", "S", "D2", "S", "S"]
