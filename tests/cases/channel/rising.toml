# the current per um of nfet_g5v0d10v5 rises from 1 um to 20 um

[nfet_g5v0d10v5]
l_um = [0.5, 1, 20]
ma_per_um = [1.0, 0.5, 0.6]

[pfet_g5v0d10v5]
l_um = [0.5, 2, 20]
ma_per_um = [0.4, 0.4, 0.05]

[nfet_05v0_nvt]
l_um = [0.9, 20]
ma_per_um = [0.8, 0.1]
