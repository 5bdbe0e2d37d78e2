Awakey mismatch power-up
.include $ROOT/cells/awakey_group.spice
.include $ROOT/benches/include/fuse.sp

* supplies and row controls
Vdd vdd 0 {vdd}
Vvssp vssp 0 0
Vpwsb pwsb_in 0 PWL(0 {vdd} 5n {vdd} 6n 0)
Rpwsb pwsb_in pwsb 200
Vrb rb 0 5

* group, pull-up on, header off, bitlines held low
XDUT vdd 0 vssp pwsb 0 bl0 bl1 bl2 bl3 vdd vdd vdd vdd vdd 0 ht fb0 fb1 fb2 fb3 awakey_group
RBL0 bl0 0 1k
RBL1 bl1 0 1k
RBL2 bl2 0 1k
RBL3 bl3 0 1k
XF0 ht fb0 rb awakey_fuse
XF1 ht fb1 rb awakey_fuse
XF2 ht fb2 rb awakey_fuse
XF3 ht fb3 rb awakey_fuse

.tran 20p 25n
.control
set num_threads=1
save v(xdut.x0.q) v(xdut.x0.qb) v(xdut.x1.q) v(xdut.x1.qb) v(xdut.x2.q) v(xdut.x2.qb) v(xdut.x3.q) v(xdut.x3.qb) v(xdut.vc0)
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
