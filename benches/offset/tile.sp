Awakey systematic power-up offset of the middle group of the tile
.include @HEADER@
.include @NETLIST@
@DECODER@
@BUFFER@
.include @ROOT@/benches/include/fuse.sp

* supplies
Vdd vdd 0 {vdd}
Vvssp vssp 0 0
Vrb rb 0 5

* decoder on row 0 for the middle row, PWSEN through a kit buffer
* Its rows 1 and 2 stay deselected and hold the tile's outer rows unpowered.
Vlow low 0 0
Vpwsen pwsen_in 0 PWL(0 0 5n 0 5.2n {vdd})
XBPWSEN pwsen_in 0 0 vdd vdd pwsen sky130_fd_sc_hd__buf_2
XDEC vdd 0 low low low low pwsen wl0 wl_top wl_bottom wl3 wl4 wl5 wl6 wl7
+ pwsb pwsb_top pwsb_bottom pwsb3 pwsb4 pwsb5 pwsb6 pwsb7 rsel0 rsel1 rsel2 rsel3 rsel4 rsel5 rsel6 rsel7 awakey_decoder

* rest of the middle row on PWSB: the fourth group's 4 cells' gates and wire
XLPWSBP vdd pwsb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLPWSBN 0 pwsb 0 0 sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.62 ps=10.62
CWPWSB pwsb 0 12.7f

* tile, pull-ups on, headers off, IN_LOW high, bitlines held low
XDUT vdd 0 vssp pwsb_top pwsb pwsb_bottom wl_top wl0 wl_bottom bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7
+ bl8 bl9 bl10 bl11 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 ht_0_0 fb_0_0_0
+ fb_0_0_1 fb_0_0_2 fb_0_0_3 vdd 0 ht_0_1 fb_0_1_0 fb_0_1_1 fb_0_1_2 fb_0_1_3 vdd 0 ht_0_2
+ fb_0_2_0 fb_0_2_1 fb_0_2_2 fb_0_2_3 vdd 0 ht_1_0 fb_1_0_0 fb_1_0_1 fb_1_0_2 fb_1_0_3 vdd 0
+ ht_1_1 fb_1_1_0 fb_1_1_1 fb_1_1_2 fb_1_1_3 vdd 0 ht_1_2 fb_1_2_0 fb_1_2_1 fb_1_2_2 fb_1_2_3
+ vdd 0 ht_2_0 fb_2_0_0 fb_2_0_1 fb_2_0_2 fb_2_0_3 vdd 0 ht_2_1 fb_2_1_0 fb_2_1_1 fb_2_1_2
+ fb_2_1_3 vdd 0 ht_2_2 fb_2_2_0 fb_2_2_1 fb_2_2_2 fb_2_2_3 awakey_tile
RBL0 bl0 0 1k
RBL1 bl1 0 1k
RBL2 bl2 0 1k
RBL3 bl3 0 1k
RBL4 bl4 0 1k
RBL5 bl5 0 1k
RBL6 bl6 0 1k
RBL7 bl7 0 1k
RBL8 bl8 0 1k
RBL9 bl9 0 1k
RBL10 bl10 0 1k
RBL11 bl11 0 1k
XF_0_0_0 ht_0_0 fb_0_0_0 rb awakey_fuse
XF_0_0_1 ht_0_0 fb_0_0_1 rb awakey_fuse
XF_0_0_2 ht_0_0 fb_0_0_2 rb awakey_fuse
XF_0_0_3 ht_0_0 fb_0_0_3 rb awakey_fuse
XF_0_1_0 ht_0_1 fb_0_1_0 rb awakey_fuse
XF_0_1_1 ht_0_1 fb_0_1_1 rb awakey_fuse
XF_0_1_2 ht_0_1 fb_0_1_2 rb awakey_fuse
XF_0_1_3 ht_0_1 fb_0_1_3 rb awakey_fuse
XF_0_2_0 ht_0_2 fb_0_2_0 rb awakey_fuse
XF_0_2_1 ht_0_2 fb_0_2_1 rb awakey_fuse
XF_0_2_2 ht_0_2 fb_0_2_2 rb awakey_fuse
XF_0_2_3 ht_0_2 fb_0_2_3 rb awakey_fuse
XF_1_0_0 ht_1_0 fb_1_0_0 rb awakey_fuse
XF_1_0_1 ht_1_0 fb_1_0_1 rb awakey_fuse
XF_1_0_2 ht_1_0 fb_1_0_2 rb awakey_fuse
XF_1_0_3 ht_1_0 fb_1_0_3 rb awakey_fuse
XF_1_1_0 ht_1_1 fb_1_1_0 rb awakey_fuse
XF_1_1_1 ht_1_1 fb_1_1_1 rb awakey_fuse
XF_1_1_2 ht_1_1 fb_1_1_2 rb awakey_fuse
XF_1_1_3 ht_1_1 fb_1_1_3 rb awakey_fuse
XF_1_2_0 ht_1_2 fb_1_2_0 rb awakey_fuse
XF_1_2_1 ht_1_2 fb_1_2_1 rb awakey_fuse
XF_1_2_2 ht_1_2 fb_1_2_2 rb awakey_fuse
XF_1_2_3 ht_1_2 fb_1_2_3 rb awakey_fuse
XF_2_0_0 ht_2_0 fb_2_0_0 rb awakey_fuse
XF_2_0_1 ht_2_0 fb_2_0_1 rb awakey_fuse
XF_2_0_2 ht_2_0 fb_2_0_2 rb awakey_fuse
XF_2_0_3 ht_2_0 fb_2_0_3 rb awakey_fuse
XF_2_1_0 ht_2_1 fb_2_1_0 rb awakey_fuse
XF_2_1_1 ht_2_1 fb_2_1_1 rb awakey_fuse
XF_2_1_2 ht_2_1 fb_2_1_2 rb awakey_fuse
XF_2_1_3 ht_2_1 fb_2_1_3 rb awakey_fuse
XF_2_2_0 ht_2_2 fb_2_2_0 rb awakey_fuse
XF_2_2_1 ht_2_2 fb_2_2_1 rb awakey_fuse
XF_2_2_2 ht_2_2 fb_2_2_2 rb awakey_fuse
XF_2_2_3 ht_2_2 fb_2_2_3 rb awakey_fuse

* The offset sources sit inside the netlist copy, in series with the gate of each cell's
* Q inverter, so nothing outside the cell touches Q or QB while the row powers up.
* Tighten reltol from 1e-3 to 1e-5. At the default the step control leaves about a millivolt
* of error in Q - QB during the fast power-up, and at ff_hot the decision then changes back
* and forth as the offset source moves by 1 mV.
.options bypass=1 reltol=1e-5
.tran 20p 50n 0 0.1n
.include bisect.sp
.end
