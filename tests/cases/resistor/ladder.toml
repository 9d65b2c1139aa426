# n-diffusion ladder of one unit from T0 to T1 (S1) and two from T1 to T2 (S2), drawn with S1 between the
# units of S2, a dummy at each end on B
cell = "res_ladder"
marker = "diffres"
width = 420
length = 10000
ports = ["T0", "T1", "T2", "B"]
subcircuit = """
.subckt res_ladder T0 T1 T2 B
XR1 T0 T1 B sky130_fd_pr__res_generic_nd__hv w=0.42 l=10
XR2 T1 n2 B sky130_fd_pr__res_generic_nd__hv w=0.42 l=10
XR3 n2 T2 B sky130_fd_pr__res_generic_nd__hv w=0.42 l=10
XRDUMMY4 B B B sky130_fd_pr__res_generic_nd__hv w=0.42 l=10
XRDUMMY5 B B B sky130_fd_pr__res_generic_nd__hv w=0.42 l=10
.ends res_ladder
"""

[record]
pattern = "ladder"
rings = [{port = "B"}]
resistors = {rows = [["dummy", "S1", "S2", "S2", "dummy"]], centroid_held = false}

[[strip]]
bottom = "B"
top = "B"

[[strip]]
bottom = "y"
top = "T1"

[[strip]]
bottom = "T0"
top = "T1"

[[strip]]
bottom = "y"
top = "T2"

[[strip]]
bottom = "B"
top = "B"
