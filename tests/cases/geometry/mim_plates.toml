# a MIM unit's met3 plate, capm and one via3 cut over it under a met4 pad, and a via3 cut between met3 and met4
cell = "plates"

[[box]]
layer = "met3"
at = [0, 0, 5000, 5000]
[[box]]
layer = "capm"
at = [200, 200, 4800, 4800]
[[box]]
layer = "met4"
at = [2000, 2000, 3000, 3000]
[[box]]
layer = "via3"
at = [2400, 2400, 2600, 2600]
[[box]]
layer = "met3"
at = [8000, 0, 9000, 1000]
[[box]]
layer = "met4"
at = [8000, 0, 9000, 1000]
[[box]]
layer = "via3"
at = [8400, 400, 8600, 600]

[[label]]
layer = "met3"
text = "B"
at = [100, 100]
[[label]]
layer = "met4"
text = "T"
at = [2500, 2900]
[[label]]
layer = "met4"
text = "J"
at = [8100, 100]
