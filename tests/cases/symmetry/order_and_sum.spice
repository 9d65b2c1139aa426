* GA to VSS 1 fF and 2 fF in both node orders against GB to VSS 3 fF, DA to S against DB to S in opposite node orders
.subckt top pa_DA pa_DB pa_GA pa_GB pa_S VSS
X0 pa_DA pa_GA pa_S VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=2
X1 pa_DB pa_GB pa_S VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=2
C0 VSS pa_GA 1e-15
C1 pa_GA VSS 2e-15
C2 pa_GB VSS 3e-15
C3 pa_S pa_DA 4e-15
C4 pa_DB pa_S 4e-15
.ends top
