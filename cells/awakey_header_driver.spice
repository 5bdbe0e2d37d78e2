* Awakey header driver

.subckt awakey_header_driver VDD VSS RSEL GSEL HDREN PUEN HDRB PUB

* select gate
XMSPR selb RSEL VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ NAND3 pull-up, its rise only turns the header off
XMSPG selb GSEL VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ NAND3 pull-up
XMSPH selb HDREN VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ NAND3 pull-up
XMSNH selb HDREN s1 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ HDREN arrives last, so it sits at the output
XMSNG s1 GSEL s2 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three in series, keeps HDREN near 7 fF a driver
XMSNR s2 RSEL VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three in series

* taper to the header gate
XMTP hdr selb VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ taper step of about four, its rise turns the header on
XMTN hdr selb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half of its pfet

* header gate: fast stage for field reads, slow stage while the pull-up holds HT
XMHP HDRB hdr HPE VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.6 ps=60.6 $ turns the header off within 1 ns after DONE
XMHPE HPE PU VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.6 ps=120.6 $ twice MHP, so the series pair keeps most of its drive
XMHN HDRB hdr HNE VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.6 ps=48.6 $ 1.3 pF to 10% in 0.5 ns in a field read
XMHNE HNE PUB VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.6 ps=96.6 $ twice MHN
XMHPW HDRB hdr VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ alone while PUB is low: a 10 ns edge keeps the gate-drain kick on HT off the unselected fuses
XMHNW HDRB hdr VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow twin of MHPW, holds the gate at VSS under program current
XMPUP PU PUB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ enables MHPE, timing is loose
XMPUN PU PUB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of MPUP

* pull-up gate
XMUPP PUB RSEL VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pull-up gate, MHNE and MPUP, timing is loose
XMUPU PUB PUEN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND2 pull-up
XMUNU PUB PUEN u1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND2 pull-down
XMUNR u1 RSEL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series twin of MUNU

.ends awakey_header_driver
