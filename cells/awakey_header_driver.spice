* Awakey header driver

.subckt awakey_header_driver VDD VSS RSEL GSEL HDREN PUEN HDRB PUB

* select gate
XMSPR selb RSEL VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ NAND3 pull-up, its rise only turns the header off
XMSPG selb GSEL VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ NAND3 pull-up
XMSPH selb HDREN VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ NAND3 pull-up
XMSNH selb HDREN s1 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ HDREN arrives last, so it sits at the output
XMSNG s1 GSEL s2 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three in series; keeps HDREN at about 7 fF a driver
XMSNR s2 RSEL VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three in series

* taper to the header gate
XMTP hdr selb VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fanout of four from the select gate, its rise is the critical edge
XMTN hdr selb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half of its pfet
XMHP HDRB hdr VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ turns the header off within 1 ns after DONE
XMHN HDRB hdr VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 1.3 pF to 10% in 0.5 ns; holds the gate at VSS while HT falls under program current

* pull-up gate
XMUPP PUB RSEL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one 0.84 um gate and wire, timing is loose
XMUPU PUB PUEN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND2 pull-up
XMUNU PUB PUEN u1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND2 pull-down
XMUNR u1 RSEL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series twin of MUNU

.ends awakey_header_driver
