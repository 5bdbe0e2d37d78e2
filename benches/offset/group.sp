Awakey systematic power-up offset of the group
.include @HEADER@
.include @NETLIST@
@DECODER@
@BUFFER@
.include @ROOT@/benches/include/fuse.sp

* supplies
Vdd vdd 0 {vdd}
Vvssp vssp 0 0
Vrb rb 0 5

* decoder on row 0, PWSEN through a kit buffer
Vlow low 0 0
Vpwsen pwsen_in 0 PWL(0 0 5n 0 5.2n {vdd})
XBPWSEN pwsen_in 0 0 vdd vdd pwsen sky130_fd_sc_hd__buf_2
XDEC vdd 0 low low low low pwsen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7
+ pwsb pwsb1 pwsb2 pwsb3 pwsb4 pwsb5 pwsb6 pwsb7 rsel0 rsel1 rsel2 rsel3 rsel4 rsel5 rsel6 rsel7 awakey_decoder

* rest of row 0 on PWSB: 12 cells' gates and three groups' wire
XLPWSBP vdd pwsb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XLPWSBN 0 pwsb 0 0 sky130_fd_pr__nfet_01v8 w=15.12 l=0.15 ad=4.3848 as=4.3848 pd=30.82 ps=30.82
CWPWSB pwsb 0 38f

* group, pull-up on, header off, bitlines held low
XDUT vdd 0 vssp pwsb wl0 bl0 bl1 bl2 bl3 vdd vdd vdd vdd vdd 0 ht fb0 fb1 fb2 fb3 awakey_group
RBL0 bl0 0 1k
RBL1 bl1 0 1k
RBL2 bl2 0 1k
RBL3 bl3 0 1k
XF0 ht fb0 rb awakey_fuse
XF1 ht fb1 rb awakey_fuse
XF2 ht fb2 rb awakey_fuse
XF3 ht fb3 rb awakey_fuse

* DC current from QB into Q, 0 unless OFFSET_BIAS_UA is set, to measure how far a current moves the flip point
Ibias@K@ @QB@ @Q@ dc @BIAS@

* The offset sources sit inside the netlist copy, in series with the gate of each cell's
* Q inverter, so nothing outside the cell touches Q or QB while the row powers up.
* Tighten reltol from 1e-3 to 1e-5. At the default the step control leaves about a millivolt
* of error in Q - QB during the fast power-up, and at ff_hot the decision then changes back
* and forth as the offset source moves by 1 mV.
.options bypass=1 reltol=1e-5
.tran 20p 50n 0 0.1n
.include bisect.sp
.end
