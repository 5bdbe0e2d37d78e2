* Known-answer case for tools/merge_fingers.py: three fingers of one header (one drawn
* with drain and source the other way round), two fingers that differ in gate, one in
* length, a capacitor and a continuation line
.subckt case VDD VSS A B OUT
X0 VDD A OUT VDD sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=2 ps=6 w=10 l=0.15
X1 OUT A VDD VDD sky130_fd_pr__pfet_01v8 ad=3 pd=8 as=1 ps=4 w=10 l=0.15
X2 VDD A OUT VDD sky130_fd_pr__pfet_01v8 ad=1 pd=4
+ as=2 ps=6 w=10 l=0.15
X3 OUT B VSS VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=2 as=0.5 ps=2 w=2 l=0.15
X4 OUT A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=2 as=0.5 ps=2 w=2 l=0.15
X5 OUT A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=2 as=0.5 ps=2 w=2 l=0.5
C0 OUT VSS 1.5f
.ends case
