* Awakey hybrid key cell

.subckt awakey_cell VDD VC VSS VSSP PWSB WL BL IN_LOW IN_HIGH FT FB

* power gate
XMPG VC PWSB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ feeds pair and tri-states only, 40 uA peak

* cross-coupled pair
XMNQ Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size for the largest mismatch
XMNQB QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ twin of MNQ
XMPQ Q QB VC VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size for the largest mismatch
XMPQB QB Q VC VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ twin of MPQ

* power-down discharge
XMDQ Q PWSB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ empties Q within 200 ns
XMDQB QB PWSB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ twin of MDQ
XMDA DA PWSB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds MPROG off in unpowered rows

* tri-state TA, enabled while Q is 0
XMTAP1 NA1 IN_LOW VC VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel slows DA, and so the header sag seen by unselected fuses
XMTAP2 DA Q NA1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ enable, loads Q as MTBN2 loads QB
XMTAN2 DA QB NA2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ enable, loads QB as MTBP2 loads Q
XMTAN1 NA2 IN_LOW VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel slows the MPROG turn-off edge

* tri-state TB, dummy twin enabled while Q is 1
XMTBP1 NB1 IN_HIGH VC VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ twin of MTAP1
XMTBP2 DA QB NB1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ twin of MTAP2
XMTBN2 DA Q NB2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ twin of MTAN2
XMTBN1 NB2 IN_HIGH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ twin of MTAN1

* program device, split for symmetry
XMPROGA FB DA VSSP VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=3 ad=12.4 as=12.4 pd=42.48 ps=42.48 $ 8 mA in each of four fuses at sf_hot and ss_cold
XMPROGB FB DA VSSP VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=3 ad=12.4 as=12.4 pd=42.48 ps=42.48 $ mirror half of MPROGA

* read pass device, split for symmetry
XMREADA FB WL BL VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9 ps=18 $ intact bitline 100 mV over VREF at ss_cold
XMREADB FB WL BL VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9 ps=18 $ mirror half of MREADA

* met2 fuse neck, opened in benches and replaced by the fuse model
RFUSE FT FB sky130_fd_pr__res_generic_m2 w=0.14 l=1.4
.ends awakey_cell
