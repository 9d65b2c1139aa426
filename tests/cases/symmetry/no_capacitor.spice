* pa with no capacitor on GA, GB, DA or DB, as from an extraction without wiring capacitance
.subckt top pa_DA pa_DB pa_GA pa_GB pa_S VSS
X0 pa_DA pa_GA pa_S VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=2
X1 pa_DB pa_GB pa_S VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=2
C0 VSS pa_S 1e-15
.ends top
