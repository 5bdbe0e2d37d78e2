Awakey model blocks: systematic offset and power-up noise of the cell
.include $SIGNOFF_HEADER
.include $OFFSET_NETLIST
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

* The netlist is a copy (benches/offset/inject.py) with a DC source in series with the gate
* of each cell's Q inverter, so nothing outside the cells touches Q or QB during power-up.

* powered cell for the noise estimate, QB held by the fixture so that Q is one inverter of the pair
XN vdd vcn 0 vssp low low bln vdd vdd htn htn awakey_cell
RBLN bln 0 1k
RHTN htn 0 1meg
Vhold xn.qb 0 DC 0.9 AC 1

* Tighten reltol from 1e-3 to 1e-5. At the default the step control leaves about a millivolt
* of error in Q - QB during the fast power-up, and at ff_hot the decision then changes back
* and forth as the offset source moves by 1 mV.
.options bypass=1 reltol=1e-5
.tran 20p 40n 0 0.1n
.control
set num_threads=1
save v(xn.q) v(xn.qb) v(pwsb) v(vdd) v(xdut.x0_q) v(xdut.x0_qb) v(xdut.x1_q) v(xdut.x1_qb) v(xdut.x2_q) v(xdut.x2_qb) v(xdut.x3_q) v(xdut.x3_qb)

* Bisect each cell's gate-series source over +-200 mV, in volts. Step -2 runs the low end,
* which must give Q = 1 in every cell, and step -1 the high end, which must give Q = 0.
let lo = vector(4)*0 - 0.2
let hi = vector(4)*0 + 0.2
let mid = lo
let d = vector(4)*0
let step = -2
while step lt 15
  if step eq -1
    let mid = hi
  end
  if step ge 0
    let mid = (lo + hi)/2
  end
  let k = 0
  while k lt 4
    let value = mid[k]
    alter v.xdut.voffset_x{$&k} dc = value
    let k = k + 1
  end
  run
  let n = length(time) - 1
  let level = 0.5*v(vdd)[n]
  let k = 0
  while k lt 4
    let d[k] = v(xdut.x{$&k}_q)[n] - v(xdut.x{$&k}_qb)[n]
    let k = k + 1
  end
  if mean(abs(d) lt level) gt 0
    echo "error: cells undecided at step $&step"
  end
  let ones = d gt 0
  if step eq -2
    if mean(ones) lt 1
      echo "error: a cell gives Q = 0 at the low end of the bracket"
    end
  end
  if step eq -1
    if mean(ones) gt 0
      echo "error: a cell gives Q = 1 at the high end of the bracket"
    end
  end
  if step ge 0
    let lo = ones*mid + (1 - ones)*lo
    let hi = ones*hi + (1 - ones)*mid
  end
  destroy all
  let step = step + 1
end

* print each cell's flip point, which is its pull towards Q = 1
let flip = 1000*(lo + hi)/2
let k = 0
while k lt 4
  let pull = flip[k]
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
