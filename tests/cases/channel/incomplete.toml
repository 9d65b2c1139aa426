# nfet_05v0_nvt is missing

[nfet_g5v0d10v5]
l_um = [0.5, 1, 20]
ma_per_um = [1.0, 0.5, 0.1]

[pfet_g5v0d10v5]
l_um = [0.5, 2, 20]
ma_per_um = [0.4, 0.4, 0.05]
