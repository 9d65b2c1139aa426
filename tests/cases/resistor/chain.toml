# three res_xhigh_po units in series from P to N, a dummy at each end on B
cell = "res_chain"
marker = "polyres"
width = 690
length = 4000
ports = ["P", "N", "B"]
subcircuit = """
.subckt res_chain P N B
XR1 P n1 B sky130_fd_pr__res_xhigh_po_0p69 l=4
XR2 n1 n2 B sky130_fd_pr__res_xhigh_po_0p69 l=4
XR3 n2 N B sky130_fd_pr__res_xhigh_po_0p69 l=4
XRDUMMY4 B B B sky130_fd_pr__res_xhigh_po_0p69 l=4
XRDUMMY5 B B B sky130_fd_pr__res_xhigh_po_0p69 l=4
.ends res_chain
"""

[record]
pattern = "single"
rings = [{port = "B"}]
resistors = {rows = [["dummy", "R", "R", "R", "dummy"]], centroid_held = false}

[[strip]]
bottom = "B"
top = "B"

[[strip]]
bottom = "P"
top = "x1"

[[strip]]
bottom = "x2"
top = "x1"

[[strip]]
bottom = "x2"
top = "N"

[[strip]]
bottom = "B"
top = "B"
