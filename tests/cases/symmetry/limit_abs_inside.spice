* DA to S 1.51 fF against DB to S 2 fF: 0.98 of the 0.5 fF tolerance
.subckt top pa_DA pa_DB pa_GA pa_GB pa_S VSS
X0 pa_DA pa_GA pa_S VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=2
X1 pa_DB pa_GB pa_S VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=2
C0 pa_DA pa_S 1.51e-15
C1 pa_DB pa_S 2e-15
.ends top
