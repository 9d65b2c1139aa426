# a p-tap strip whose licon array is cut off at a given count; mcon and met1 are ample
cell = "tie_cuts"
terminals_ma = {VSS = 1.0}

[[box]]
layer = "tap"
at = [0, 0, 20000, 3000]
[[box]]
layer = "psdm"
at = [-125, -125, 20125, 3125]
[[box]]
layer = "li1"
at = [0, 0, 20000, 3000]
[[box]]
layer = "met1"
at = [0, 0, 20000, 3000]
[[cuts]]
layer = "licon"
at = [200, 200, 19800, 2800]
size = 170
space = 170
count = 10
[[cuts]]
layer = "mcon"
at = [200, 200, 19800, 2800]
size = 170
space = 190
[[label]]
layer = "met1"
text = "VSS"
at = [10000, 1500]
