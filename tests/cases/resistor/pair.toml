# res_high_po pair of two units each, ABBA, a dummy at each end on B
cell = "res_pair"
marker = "polyres"
width = 1410
length = 10000
pitch = 2400
ports = ["PA", "NA", "PB", "NB", "B"]
subcircuit = """
.subckt res_pair PA NA PB NB B
XR1 PA nA1 B sky130_fd_pr__res_high_po_1p41 l=10
XR2 nA1 NA B sky130_fd_pr__res_high_po_1p41 l=10
XR3 PB nB1 B sky130_fd_pr__res_high_po_1p41 l=10
XR4 nB1 NB B sky130_fd_pr__res_high_po_1p41 l=10
XRDUMMY5 B B B sky130_fd_pr__res_high_po_1p41 l=10
XRDUMMY6 B B B sky130_fd_pr__res_high_po_1p41 l=10
.ends res_pair
"""

[record]
pattern = "pair"
rings = [{port = "B"}]
resistors = {rows = [["dummy", "A", "B", "B", "A", "dummy"]], centroid_held = true}

[[strip]]
bottom = "B"
top = "B"

[[strip]]
bottom = "PA"
top = "a"

[[strip]]
bottom = "PB"
top = "b"

[[strip]]
bottom = "NB"
top = "b"

[[strip]]
bottom = "NA"
top = "a"

[[strip]]
bottom = "B"
top = "B"
