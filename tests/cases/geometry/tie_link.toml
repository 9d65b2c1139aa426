# a p-tap strip with li1, met1 and full contact arrays, and a met1 link of 1 um leaving it to the right
cell = "tie_link"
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
[[box]]
layer = "met1"
at = [20000, 1000, 30000, 2000]
[[cuts]]
layer = "licon"
at = [200, 200, 19800, 2800]
size = 170
space = 170
[[cuts]]
layer = "mcon"
at = [200, 200, 19800, 2800]
size = 170
space = 190
[[label]]
layer = "met1"
text = "VSS"
at = [10000, 1500]
