# two p-tap strips 1 um apart, joined by a met1 bridge 2 um wide and only 1 um long between them
cell = "tie_bridge"
terminals_ma = {VSS = 1.0}

[[box]]
layer = "tap"
at = [0, 0, 3000, 20000]
[[box]]
layer = "tap"
at = [4000, 0, 7000, 20000]
[[box]]
layer = "psdm"
at = [-125, -125, 7125, 20125]
[[box]]
layer = "li1"
at = [0, 0, 3000, 20000]
[[box]]
layer = "li1"
at = [4000, 0, 7000, 20000]
[[box]]
layer = "met1"
at = [0, 0, 3000, 20000]
[[box]]
layer = "met1"
at = [4000, 0, 7000, 20000]
[[box]]
layer = "met1"
at = [1500, 9000, 5500, 11000]
[[cuts]]
layer = "licon"
at = [200, 200, 2800, 19800]
size = 170
space = 170
[[cuts]]
layer = "licon"
at = [4200, 200, 6800, 19800]
size = 170
space = 170
[[cuts]]
layer = "mcon"
at = [200, 200, 2800, 19800]
size = 170
space = 190
[[cuts]]
layer = "mcon"
at = [4200, 200, 6800, 19800]
size = 170
space = 190
[[label]]
layer = "met1"
text = "VSS"
at = [1500, 1500]
