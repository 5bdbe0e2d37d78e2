* Two cells of a flat extracted group in Magic's style: one device a finger, renumbered,
* drain and source in either order, wire capacitors on Q and QB
.subckt group_flat VDD VSS PWSB IN_LOW0 IN_LOW1
X0 VSS x1_qb x1_q VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.0609 ps=0.71 w=0.42 l=0.15
X1 x0_da x0_qb x0_na2 VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.063 ps=0.72 w=0.42 l=0.5
X2 x0_q x0_qb VSS VSS sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0.1218 ps=1.42 w=0.42 l=0.15
X3 x0_qb x0_q VSS VSS sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0.1218 ps=1.42 w=0.42 l=0.15
X4 x0_nb1 x0_qb x0_da VDD sky130_fd_pr__pfet_01v8 ad=0.063 pd=0.72 as=0.1218 ps=1.42 w=0.42 l=0.5
X5 vc0 x0_qb x0_q VDD sky130_fd_pr__pfet_01v8
+ ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X6 vc0 x0_q x0_qb VDD sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X7 x0_q PWSB VSS VSS sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0.1218 ps=1.42 w=0.42 l=0.15
X8 x1_q x1_qb vc1 VDD sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X9 VSS x1_q x1_qb VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.0609 ps=0.71 w=0.42 l=0.15
X10 x1_qb x1_q vc1 VDD sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X11 x1_da x1_qb x1_na2 VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.063 ps=0.72 w=0.42 l=0.5
X12 vc0 PWSB VDD VDD sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.15
C0 x0_qb VSS 1.2e-16
C1 x0_q x0_qb 3.1e-18
C2 x1_qb IN_LOW1 2.0e-17
.ends group_flat
