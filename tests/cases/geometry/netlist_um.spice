* three n-channel fingers of 10 um (one of them as m=2) and a p-channel one of 20 um, widths in um
.subckt top D G S B
X0 D G S B sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=2 as=1 ps=2 w=10 l=0.5
X1 D G S B sky130_fd_pr__nfet_g5v0d10v5 w=10
+ l=0.5 m=2
X2 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5
.ends top
