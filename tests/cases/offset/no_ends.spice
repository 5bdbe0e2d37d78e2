* A subcircuit cut off before its .ends
.subckt no_ends VDD VSS
X0 x0_q x0_qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 x0_q x0_qb vc0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
