.subckt case A B
X0 A B mystery
X1 A B A A sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends case
