* Awakey header group

.subckt awakey_group VDD VSS VSSP PWSB WL BL0 BL1 BL2 BL3 IN_LOW0 IN_LOW1 IN_LOW2 IN_LOW3 HDRB PUB HT FB0 FB1 FB2 FB3

* cells, mirrored in pairs
X0 VDD VC0 VSS VSSP PWSB WL BL0 IN_LOW0 VDD HT FB0 awakey_cell
X1 VDD VC1 VSS VSSP PWSB WL BL1 IN_LOW1 VDD HT FB1 awakey_cell
X2 VDD VC2 VSS VSSP PWSB WL BL2 IN_LOW2 VDD HT FB2 awakey_cell
X3 VDD VC3 VSS VSSP PWSB WL BL3 IN_LOW3 VDD HT FB3 awakey_cell

* program header
XMHDR HT HDRB VDD VDD sky130_fd_pr__pfet_01v8 w=700 l=0.15 nf=80 ad=101.5 as=111.65 pd=723.2 ps=795.52 $ 4 x 8 mA at fs_cold with 0.2 V of array wiring; drawn as 4 segments of 20 fingers of 8.75 um, 40 drain and 44 source stripes 0.29 um wide, full stripe perimeters

* state-read pull-up
XMPU HT PUB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 80 uA at ss_cold, under 250 uA at ff_hot
.ends awakey_group
