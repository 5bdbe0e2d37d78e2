* Awakey column periphery

.subckt awakey_column VDD VSS BL0 BL1 BL2 BL3 P0 P1 P2 P3 BLPRE KEEPEN MARGIN PROG0 PROG1 PROG2 PROG3 IN_LOW0 IN_LOW1 IN_LOW2 IN_LOW3 SA

* hold bitline 0 low between reads
XMPD0 BL0 BLPRE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1.3 V to 20 mV in 0.65 ns at ss_cold

* enable the keeper of bitline 0, leg B only without MARGIN
XMKNP0 KN0 P0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
XMKNE0 KN0 KEEPEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
XMKNN0 KN0 P0 KNS0 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair at twice the width
XMKNK0 KNS0 KEEPEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair at twice the width
XMKAP0 KA0 KN0 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 24 um of switch gate
XMKAN0 KA0 KN0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 24 um of switch gate
XMKBM0 KBS0 MARGIN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pair at twice the inverter width
XMKBP0 KB0 KN0 KBS0 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pair at twice the inverter width
XMKBN0 KB0 KN0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as MKAN0
XMKBR0 KB0 MARGIN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as MKAN0

* pull bitline 0 down through two equal legs
XRKA0 BL0 KSA0 VSS sky130_fd_pr__res_high_po w=2.85 l=9.8 $ 1.29 kohm with its switch at tt, so 645 ohm for both legs; width of the reference units
XMKA0 KSA0 KA0 VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ about 3% of the leg, so the resistors set the trip
XRKB0 BL0 KSB0 VSS sky130_fd_pr__res_high_po w=2.85 l=9.8 $ equal to leg A
XMKB0 KSB0 KB0 VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ equal to leg A

* pass bitline 0 to SA
XMPI0P PB0 P0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
XMPI0N PB0 P0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XMTN0 BL0 P0 SA VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ SA is only the latch gate, 0.15 ns to switch
XMTP0 BL0 PB0 SA VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the upper part of the 0 to 1 V range

* drive IN_LOW0 as NOT PROG0
XMIL0P IN_LOW0 PROG0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 60 fF in 1.3 ns at ss_cold, slow edges are harmless
XMIL0N IN_LOW0 PROG0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 60 fF in 1.3 ns at ss_cold, slow edges are harmless

* hold bitline 1 low between reads
XMPD1 BL1 BLPRE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as column 0

* enable the keeper of bitline 1, leg B only without MARGIN
XMKNP1 KN1 P1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as column 0
XMKNE1 KN1 KEEPEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as column 0
XMKNN1 KN1 P1 KNS1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as column 0
XMKNK1 KNS1 KEEPEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as column 0
XMKAP1 KA1 KN1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as column 0
XMKAN1 KA1 KN1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as column 0
XMKBM1 KBS1 MARGIN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as column 0
XMKBP1 KB1 KN1 KBS1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as column 0
XMKBN1 KB1 KN1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as column 0
XMKBR1 KB1 MARGIN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as column 0

* pull bitline 1 down through two equal legs
XRKA1 BL1 KSA1 VSS sky130_fd_pr__res_high_po w=2.85 l=9.8 $ as column 0
XMKA1 KSA1 KA1 VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ as column 0
XRKB1 BL1 KSB1 VSS sky130_fd_pr__res_high_po w=2.85 l=9.8 $ equal to leg A
XMKB1 KSB1 KB1 VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ equal to leg A

* pass bitline 1 to SA
XMPI1P PB1 P1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as column 0
XMPI1N PB1 P1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as column 0
XMTN1 BL1 P1 SA VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as column 0
XMTP1 BL1 PB1 SA VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as column 0

* drive IN_LOW1 as NOT PROG1
XMIL1P IN_LOW1 PROG1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as column 0
XMIL1N IN_LOW1 PROG1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as column 0

* hold bitline 2 low between reads
XMPD2 BL2 BLPRE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as column 0

* enable the keeper of bitline 2, leg B only without MARGIN
XMKNP2 KN2 P2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as column 0
XMKNE2 KN2 KEEPEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as column 0
XMKNN2 KN2 P2 KNS2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as column 0
XMKNK2 KNS2 KEEPEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as column 0
XMKAP2 KA2 KN2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as column 0
XMKAN2 KA2 KN2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as column 0
XMKBM2 KBS2 MARGIN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as column 0
XMKBP2 KB2 KN2 KBS2 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as column 0
XMKBN2 KB2 KN2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as column 0
XMKBR2 KB2 MARGIN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as column 0

* pull bitline 2 down through two equal legs
XRKA2 BL2 KSA2 VSS sky130_fd_pr__res_high_po w=2.85 l=9.8 $ as column 0
XMKA2 KSA2 KA2 VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ as column 0
XRKB2 BL2 KSB2 VSS sky130_fd_pr__res_high_po w=2.85 l=9.8 $ equal to leg A
XMKB2 KSB2 KB2 VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ equal to leg A

* pass bitline 2 to SA
XMPI2P PB2 P2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as column 0
XMPI2N PB2 P2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as column 0
XMTN2 BL2 P2 SA VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as column 0
XMTP2 BL2 PB2 SA VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as column 0

* drive IN_LOW2 as NOT PROG2
XMIL2P IN_LOW2 PROG2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as column 0
XMIL2N IN_LOW2 PROG2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as column 0

* hold bitline 3 low between reads
XMPD3 BL3 BLPRE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as column 0

* enable the keeper of bitline 3, leg B only without MARGIN
XMKNP3 KN3 P3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as column 0
XMKNE3 KN3 KEEPEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as column 0
XMKNN3 KN3 P3 KNS3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as column 0
XMKNK3 KNS3 KEEPEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as column 0
XMKAP3 KA3 KN3 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as column 0
XMKAN3 KA3 KN3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as column 0
XMKBM3 KBS3 MARGIN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as column 0
XMKBP3 KB3 KN3 KBS3 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as column 0
XMKBN3 KB3 KN3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as column 0
XMKBR3 KB3 MARGIN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as column 0

* pull bitline 3 down through two equal legs
XRKA3 BL3 KSA3 VSS sky130_fd_pr__res_high_po w=2.85 l=9.8 $ as column 0
XMKA3 KSA3 KA3 VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ as column 0
XRKB3 BL3 KSB3 VSS sky130_fd_pr__res_high_po w=2.85 l=9.8 $ equal to leg A
XMKB3 KSB3 KB3 VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ equal to leg A

* pass bitline 3 to SA
XMPI3P PB3 P3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as column 0
XMPI3N PB3 P3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as column 0
XMTN3 BL3 P3 SA VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as column 0
XMTP3 BL3 PB3 SA VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as column 0

* drive IN_LOW3 as NOT PROG3
XMIL3P IN_LOW3 PROG3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as column 0
XMIL3N IN_LOW3 PROG3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as column 0
.ends awakey_column
