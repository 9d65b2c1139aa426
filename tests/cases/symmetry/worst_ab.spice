* pa: GA to VSS at 0.8 and DA to S at 2.0 of the tolerance, pb: GA to DB at 1.4
.subckt top pa_DA pa_DB pa_GA pa_GB pa_S pb_DA pb_DB pb_GA pb_GB pb_S VSS
X0 pa_DA pa_GA pa_S VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=2
X1 pa_DB pa_GB pa_S VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=2
X2 pb_DA pb_GA pb_S VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=2
X3 pb_DB pb_GB pb_S VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=2
C0 pa_GA VSS 3e-15
C1 pa_GB VSS 2.6e-15
C2 pa_DA pa_S 3e-15
C3 pa_DB pa_S 2e-15
C4 pb_GA pb_DB 1.5e-15
C5 pb_GB pb_DA 0.8e-15
.ends top
