reference_temperature_c = 90.0
design_temperature_c = 125.0
[lef
path = "x"
