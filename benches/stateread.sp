Awakey state read of a mixed group
.include $ROOT/cells/awakey_group.spice
.include $ROOT/benches/include/fuse.sp

* supplies
Vdd vdd 0 {vdd}
Vvssp vssp 0 0
Vrb rb 0 5

* row powered and pull-up on, as in enrollment
Vpwsen pwsen 0 {vdd}
Vpuen puen 0 {vdd}
Vrselp a2 0 0
Va3 a3 0 0
Va4 a4 0 0
Vsrd srd 0 {vdd}
Vpgm pgm 0 0
Vmargin margin 0 0

* word p = 0..3 every 100 ns: address and IN_LOW of column p, then RE for 20 ns
Va0 a0s 0 PWL(0 0 100n 0 100.2n {vdd} 200n {vdd} 200.2n 0 300n 0 300.2n {vdd})
Va1 a1s 0 PWL(0 0 200n 0 200.2n {vdd})
Ra0 a0s a0 500
Ra1 a1s a1 500
Vre res 0 PULSE(0 {vdd} 30n 0.2n 0.2n 20n 100n)
Rre res re 500
Vp0 prog0s 0 PWL(0 0 5n 0 5.2n {vdd} 60n {vdd} 60.2n 0)
Vp1 prog1s 0 PWL(0 0 105n 0 105.2n {vdd} 160n {vdd} 160.2n 0)
Vp2 prog2s 0 PWL(0 0 205n 0 205.2n {vdd} 260n {vdd} 260.2n 0)
Vp3 prog3s 0 PWL(0 0 305n 0 305.2n {vdd} 360n {vdd} 360.2n 0)
Rp0 prog0s prog0 500
Rp1 prog1s prog1 500
Rp2 prog2s prog2 500
Rp3 prog3s prog3 500

* read path of one group
XTIMER vdd 0 re a0 a1 srd pgm wlen hdren blpre keepen sae done p0 p1 p2 p3 gsel0 gsel1 gsel2 gsel3 awakey_timer
XDEC vdd 0 a2 a3 a4 wlen pwsen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 pwsb0 pwsb1 pwsb2 pwsb3 pwsb4 pwsb5 pwsb6 pwsb7
+ rsel0 rsel1 rsel2 rsel3 rsel4 rsel5 rsel6 rsel7 awakey_decoder
XHD vdd 0 rsel0 gsel0 hdren puen hdrb pub awakey_header_driver
XG vdd 0 vssp pwsb0 wl0 bl0 bl1 bl2 bl3 in_low0 in_low1 in_low2 in_low3 hdrb pub ht fb0 fb1 fb2 fb3 awakey_group
XCOL vdd 0 bl0 bl1 bl2 bl3 p0 p1 p2 p3 blpre keepen margin prog0 prog1 prog2 prog3 in_low0 in_low1 in_low2 in_low3 sa
+ awakey_column
XSENSE vdd 0 sa vref sae dout awakey_sense
XREF vdd 0 vref awakey_reference
CDOUT dout 0 50f
XF0 ht fb0 rb awakey_fuse
XF1 ht fb1 rb awakey_fuse
XF2 ht fb2 rb awakey_fuse
XF3 ht fb3 rb awakey_fuse

* wire estimates of the seven other rows on each bitline
CBL0 bl0 0 100f
CBL1 bl1 0 100f
CBL2 bl2 0 100f
CBL3 bl3 0 100f

* power-up states 0 1 1 1
.ic v(xg.x0.q)=0 v(xg.x0.qb)={vdd} v(xg.x1.q)={vdd} v(xg.x1.qb)=0
.ic v(xg.x2.q)={vdd} v(xg.x2.qb)=0 v(xg.x3.q)={vdd} v(xg.x3.qb)=0

* keep the truncation check tight: a self-timed latch decision must not fall inside one step
.options trtol=1
.tran 0.1n 400n 0 5n
.control
set num_threads=1
save dout done re vdd
run

* sample DOUT as RE falls, word by word
meas tran d0 find v(dout) at=49n
meas tran d1 find v(dout) at=149n
meas tran d2 find v(dout) at=249n
meas tran d3 find v(dout) at=349n
let half = v(vdd)[0]/2
let b0 = d0 gt half
let b1 = d1 gt half
let b2 = d2 gt half
let b3 = d3 gt half
let wrong = (b0 ne 0) + (b1 ne 1) + (b2 ne 1) + (b3 ne 1)
echo "word0_v = $&d0"
echo "word1_v = $&d1"
echo "word2_v = $&d2"
echo "word3_v = $&d3"
echo "state_errors = $&wrong"
.endc
.end
