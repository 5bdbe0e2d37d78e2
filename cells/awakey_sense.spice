* Awakey sense latch

.subckt awakey_sense VDD VSS SA VREF SAE DOUT

* invert SAE for the tail and reset gates
XMSEP SAEB SAE VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ drives tail and four reset gates
XMSEN SAEB SAE VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fast fall fires the latch

* compare SA with VREF
XMTAIL TAIL SAEB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 50 mV resolved in 0.9 ns at ss_cold
XMIN1 PX SA TAIL VDD sky130_fd_pr__pfet_01v8 w=12 l=0.25 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ offset sigma about 7 mV, kickback grows with area
XMIN2 PY VREFL TAIL VDD sky130_fd_pr__pfet_01v8 w=12 l=0.25 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ twin of MIN1

* load VREF like a bitline behind the mux
* The input pair kicks both inputs when the tail turns on. SA sits on a bitline and VREF on a large
* capacitor, so without this copy the kick alone reads as more than 40 mV of offset.
XRREP VREF VREFM VSS sky130_fd_pr__res_high_po w=2.85 l=4.6 $ keeper and cell seen from the bitline
XCREP VREFM VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.3 pF, set for a mean offset near zero
XMREPN VREFM VDD VREFL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the mux nfet
XMREPP VREFM VSS VREFL VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the mux pfet

* regenerate
XMXP X Y PX VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ regeneration gain
XMYP Y X PY VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twin of MXP
XMXN X Y VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds the losing side low
XMYN Y X VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twin of MXN

* reset while SAE is low
XMRX X SAEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, empties a few fF in the low phase
XMRY Y SAEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, empties a few fF in the low phase
XMRPX PX SAEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, empties a few fF in the low phase
XMRPY PY SAEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, empties a few fF in the low phase

* buffer the decision
XMXBP XB X VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ light load on X, equal to Y
XMXBN XB X VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ light load on X, equal to Y
XMYBP YB Y VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ twin of MXBP
XMYBN YB Y VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ twin of MXBN

* hold DOUT between reads, set by Y
XMQP1 Q YB VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ sized with the pin driver gate
XMQP2 Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as MQP1
XMQN1 Q YB QS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ series pair
XMQN2 QS QB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ series pair
XMQBP1 QB XB VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ twin of MQP1
XMQBP2 QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ twin of MQP2
XMQBN1 QB XB QBS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ twin of MQN1
XMQBN2 QBS Q VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ twin of MQN2

* drive the pin
XMOP DOUT QB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 50 fF pin in about 0.15 ns
XMON DOUT QB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 50 fF pin in about 0.15 ns
.ends awakey_sense
