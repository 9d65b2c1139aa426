# Current limits of the library, used to size straps and via arrays and by the
# density check. Metal and via values are read from the kit's technology LEF,
# which states them at Tj = 90 C; every value is derated to the design
# temperature below before use.

reference_temperature_c = 90.0
design_temperature_c = 125.0

[lef]
path = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"

# library layer name = LEF layer name, with the LEF's DCCURRENTDENSITY AVERAGE
[lef.cuts]
mcon = "mcon"
via1 = "via"
via2 = "via2"
via3 = "via3"
via4 = "via4"

[lef.wires]
met1 = "met1"
met2 = "met2"
met3 = "met3"
met4 = "met4"
met5 = "met5"

# Black's equation at a fixed lifetime, J ~ exp(Ea / (n k T)). Ea = 0.9 eV and
# n = 2 are the customary values for aluminium-copper wiring; the higher Ea
# of the two usual choices (0.7 and 0.9 eV) gives the larger derating, so it
# is the one taken.
[derating]
activation_energy_ev = 0.9
current_exponent = 2.0

# The LEF has no limit for licon and li1.
[stated.licon]
kind = "cut"
same_as = "mcon"
reason = """licon is a 0.17 um square tungsten-filled cut like mcon, and it is
never allowed more current than mcon's per-cut value from the LEF."""

