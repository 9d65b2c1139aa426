[nfet_g5v0d10v5]
l_um = [0.5, 1, 20
ma_per_um = [1.0, 0.5, 0.1]
