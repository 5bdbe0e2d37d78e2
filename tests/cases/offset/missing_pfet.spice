* One cell whose Q inverter pfet has its gate on Q instead of QB
.subckt missing_pfet VDD VSS
X0 x0_q x0_qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 x0_q x0_q vc0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X2 x0_qb x0_q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 x0_qb x0_q vc0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends missing_pfet
