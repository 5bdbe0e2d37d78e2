* One cell whose Q inverter nfet is drawn as two fingers
.subckt split_finger VDD VSS
X0 x0_q x0_qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.21 l=0.15
X1 VSS x0_qb x0_q VSS sky130_fd_pr__nfet_01v8 w=0.21 l=0.15
X2 x0_q x0_qb vc0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X3 x0_qb x0_q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X4 x0_qb x0_q vc0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends split_finger
