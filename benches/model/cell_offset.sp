Awakey model blocks: systematic offset and power-up noise of the cell
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/include/fuse.sp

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

* offset fixture on Q and QB
* The fixture holds Q and QB at +-dV/2 until PWSB is below 0.25 V, where the discharge
* devices are nearly off, then lets go; it is a probe of the bench, not part of the cell.
.model release sw vt=0.25 vh=0.01 ron=10 roff=1e13
VQ0 oq0 0 0
VB0 ob0 0 0
S0Q xdut.x0_q oq0 pwsb 0 release
S0B xdut.x0_qb ob0 pwsb 0 release
VQ1 oq1 0 0
VB1 ob1 0 0
S1Q xdut.x1_q oq1 pwsb 0 release
S1B xdut.x1_qb ob1 pwsb 0 release
VQ2 oq2 0 0
VB2 ob2 0 0
S2Q xdut.x2_q oq2 pwsb 0 release
S2B xdut.x2_qb ob2 pwsb 0 release
VQ3 oq3 0 0
VB3 ob3 0 0
S3Q xdut.x3_q oq3 pwsb 0 release
S3B xdut.x3_qb ob3 pwsb 0 release

* powered cell for the noise estimate, QB held by the fixture so that Q is one inverter of the pair
XN vdd vcn 0 vssp low low bln vdd vdd htn htn awakey_cell
RBLN bln 0 1k
RHTN htn 0 1meg
Vhold xn.qb 0 DC 0.9 AC 1

.options bypass=1
.tran 20p 40n 0 0.1n
.control
set num_threads=1
save v(xn.q) v(xn.qb) v(pwsb) v(xdut.x0_q) v(xdut.x0_qb) v(xdut.x1_q) v(xdut.x1_qb) v(xdut.x2_q) v(xdut.x2_qb) v(xdut.x3_q) v(xdut.x3_qb)

* bisect each cell on dV = Q - QB over +-100 mV
let lo = vector(4)*0 - 0.1
let hi = vector(4)*0 + 0.1
let step = 0
while step lt 14
  let mid = (lo + hi)/2
  let k = 0
  while k lt 4
    let half = mid[k]/2
    alter vq$&k dc = half
    alter vb$&k dc = -half
    let k = k + 1
  end
  run
  let n = length(time) - 1
  let k = 0
  while k lt 4
    let d = v(xdut.x{$&k}_q)[n] - v(xdut.x{$&k}_qb)[n]
    if d gt 0
      let hi[k] = mid[k]
    else
      let lo[k] = mid[k]
    end
    let k = k + 1
  end
  destroy all
  let step = step + 1
end

* print the pull towards Q = 1, the negated flip point, cell by cell
let flip = 1000*(lo + hi)/2
let k = 0
while k lt 4
  let pull = -flip[k]
  echo "cell{$&k}_offset_mv = $&pull"
  let k = k + 1
end

* find the switching point of the held half, where Q equals QB
dc vhold 0 2 0.002
let gap = v(xn.q) - v(xn.qb)
meas dc vm when gap=0
echo "switch_point_v = $&vm"
alter vhold dc = vm

* gain of the half, and the frequency where it falls to one
ac dec 50 1e6 1e12
let gain = abs(v(xn.q))
meas ac gain_dc find gain at=1e6
meas ac unity_hz when gain=1 fall=1
echo "half_gain = $&gain_dc"
echo "unity_hz = $&unity_hz"

* input-referred noise of the half from 10 MHz to its unity-gain frequency
save all
noise v(xn.q) vhold dec 50 1e7 $&unity_hz
setplot noise2
let half_noise_mv = 1000*inoise_total
echo "half_noise_mv = $&half_noise_mv"
.endc
.end
