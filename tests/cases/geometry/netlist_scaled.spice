* netlist_um.spice, its widths in units of a scale of 1 um
.option scale=1e-6
.subckt top D G S B
X0 D G S B sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
X1 D G S B sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 m=2
X2 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5
.ends top
