Awakey mismatch power-up
.include $ROOT/cells/awakey_group.spice
.include $ROOT/cells/awakey_decoder.spice
.include $ROOT/benches/include/fuse.sp

* supplies
Vdd vdd 0 {vdd}
Vvssp vssp 0 0
Vrb rb 0 5

* decoder on row 0, PWSEN through a kit buffer
* PWSB comes from the decoder's own NAND2 driver, so the pair sees the row's real power-up edge.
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

.tran 20p 50n
.control
set num_threads=1
save v(pwsb) v(xdut.x0.q) v(xdut.x0.qb) v(xdut.x1.q) v(xdut.x1.qb) v(xdut.x2.q) v(xdut.x2.qb) v(xdut.x3.q) v(xdut.x3.qb) v(xdut.vc0)
run

* early split of cell 0, while the pair resolves
meas tran t_vc when v(xdut.vc0)=0.6 rise=1
let split = 1000*(v(xdut.x0.q) - v(xdut.x0.qb))
meas tran split_mv find split when v(xdut.vc0)=0.6 rise=1

* final states of the four cells
let n = length(time) - 1
let s0 = v(xdut.x0.q)[n] gt v(xdut.x0.qb)[n]
let s1 = v(xdut.x1.q)[n] gt v(xdut.x1.qb)[n]
let s2 = v(xdut.x2.q)[n] gt v(xdut.x2.qb)[n]
let s3 = v(xdut.x3.q)[n] gt v(xdut.x3.qb)[n]
let swing = abs(v(xdut.x0.q)[n] - v(xdut.x0.qb)[n])
let ones = (s0 + s1 + s2 + s3)/4
echo "split_mv = $&split_mv"
echo "swing_v = $&swing"
echo "ones = $&ones"
.endc
.end
