* Known-answer case for --width in tools/merge_fingers.py: five 10 um header fingers on
* gate H (one drawn the other way round) and two fingers of another device
.subckt case VDD VSS H A OUT
X0 OUT H VDD VDD sky130_fd_pr__pfet_01v8 ad=1 pd=3 as=2 ps=5 w=10 l=0.15
X1 OUT H VDD VDD sky130_fd_pr__pfet_01v8 ad=1 pd=3 as=2 ps=5 w=10 l=0.15
X2 VDD H OUT VDD sky130_fd_pr__pfet_01v8 ad=2 pd=5 as=1 ps=3 w=10 l=0.15
X3 OUT H VDD VDD sky130_fd_pr__pfet_01v8 ad=1 pd=3 as=2 ps=5 w=10 l=0.15
X4 OUT H VDD VDD sky130_fd_pr__pfet_01v8 ad=4 pd=7 as=2 ps=5 w=10 l=0.15
X5 OUT A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=2 as=0.5 ps=2 w=2 l=0.15
X6 OUT A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=2 as=0.5 ps=2 w=2 l=0.15
C0 OUT VSS 1.5f
.ends case
