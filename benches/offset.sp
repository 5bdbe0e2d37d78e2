Awakey systematic power-up offset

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

* offset fixture on Q and QB
* The fixture holds Q and QB at +-dV/2 until PWSB is below 0.25 V, where the discharge
* devices are nearly off, then lets go; it is a probe of the bench, not part of the cell.
.model release sw vt=0.25 vh=0.01 ron=10 roff=1e13
VQ0 oq0 0 0
VB0 ob0 0 0
S0Q xdut.x0.q oq0 pwsb 0 release
S0B xdut.x0.qb ob0 pwsb 0 release
VQ1 oq1 0 0
VB1 ob1 0 0
S1Q xdut.x1.q oq1 pwsb 0 release
S1B xdut.x1.qb ob1 pwsb 0 release
VQ2 oq2 0 0
VB2 ob2 0 0
S2Q xdut.x2.q oq2 pwsb 0 release
S2B xdut.x2.qb ob2 pwsb 0 release
VQ3 oq3 0 0
VB3 ob3 0 0
S3Q xdut.x3.q oq3 pwsb 0 release
S3B xdut.x3.qb ob3 pwsb 0 release

.tran 20p 50n
.control
set num_threads=1
save v(vdd) v(pwsb) v(xdut.x0.q) v(xdut.x0.qb) v(xdut.x1.q) v(xdut.x1.qb) v(xdut.x2.q) v(xdut.x2.qb) v(xdut.x3.q) v(xdut.x3.qb)

* measure the PWSB edge once, with no offset
run
let level_high = 0.9*v(vdd)[0]
let level_low = 0.1*v(vdd)[0]
meas tran pwsb_fall trig v(pwsb) val=$&level_high fall=1 targ v(pwsb) val=$&level_low fall=1
meas tran pwsb_release when v(pwsb)=0.25 fall=1
let fall_ns = 1e9*pwsb_fall
let release_ns = 1e9*pwsb_release
echo "pwsb_fall_ns = $&fall_ns"
echo "pwsb_release_ns = $&release_ns"
destroy all

* bisect each cell on dV = Q - QB over +-100 mV, in volts
set lo0 = -0.1
set hi0 = 0.1
set lo1 = -0.1
set hi1 = 0.1
set lo2 = -0.1
set hi2 = 0.1
set lo3 = -0.1
set hi3 = 0.1
set step = 0
while $step < 17
  let m0 = ($lo0 + $hi0)/2
  let m1 = ($lo1 + $hi1)/2
  let m2 = ($lo2 + $hi2)/2
  let m3 = ($lo3 + $hi3)/2
  alter vq0 dc = m0/2
  alter vb0 dc = -m0/2
  alter vq1 dc = m1/2
  alter vb1 dc = -m1/2
  alter vq2 dc = m2/2
  alter vb2 dc = -m2/2
  alter vq3 dc = m3/2
  alter vb3 dc = -m3/2
  set m0 = "$&m0"
  set m1 = "$&m1"
  set m2 = "$&m2"
  set m3 = "$&m3"
  run
  let n = length(time) - 1
  let d0 = v(xdut.x0.q)[n] - v(xdut.x0.qb)[n]
  let d1 = v(xdut.x1.q)[n] - v(xdut.x1.qb)[n]
  let d2 = v(xdut.x2.q)[n] - v(xdut.x2.qb)[n]
  let d3 = v(xdut.x3.q)[n] - v(xdut.x3.qb)[n]
  if d0 > 0
    set hi0 = $m0
  else
    set lo0 = $m0
  end
  if d1 > 0
    set hi1 = $m1
  else
    set lo1 = $m1
  end
  if d2 > 0
    set hi2 = $m2
  else
    set lo2 = $m2
  end
  if d3 > 0
    set hi3 = $m3
  else
    set lo3 = $m3
  end
  destroy all
  let s1 = $step + 1
  set step = "$&s1"
end
let o0 = 1000*($lo0 + $hi0)/2
let o1 = 1000*($lo1 + $hi1)/2
let o2 = 1000*($lo2 + $hi2)/2
let o3 = 1000*($lo3 + $hi3)/2
echo "cell0_mv = $&o0"
echo "cell1_mv = $&o1"
echo "cell2_mv = $&o2"
echo "cell3_mv = $&o3"

* report magnitudes, one line a cell
let a0 = abs(o0)
let a1 = abs(o1)
let a2 = abs(o2)
let a3 = abs(o3)
echo "offset_mv = $&a0"
echo "offset_mv = $&a1"
echo "offset_mv = $&a2"
echo "offset_mv = $&a3"
.endc
.end
