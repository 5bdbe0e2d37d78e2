Awakey model blocks: mismatch of the cell pair
.include $SIGNOFF_HEADER
.include $OFFSET_NETLIST
.include $ROOT/benches/include/fuse.sp

* draw the kit's mismatch with the header's fixed seed
* The model bench runs at each corner without samples, so the header leaves mismatch off.
.param MC_MM_SWITCH=1

* supplies
Vdd vdd 0 {vdd}
Vvssp vssp 0 0
Vlow low 0 0

* two decoders power row 0 each, 16 cells a row, PWSEN through a kit buffer
Vpwsen pwsen_in 0 PWL(0 0 5n 0 5.2n {vdd})
XBPWSEN pwsen_in 0 0 vdd vdd pwsen sky130_fd_sc_hd__buf_2
XDEC0 vdd 0 low low low low pwsen wl0_0 wl0_1 wl0_2 wl0_3 wl0_4 wl0_5 wl0_6 wl0_7
+ pwsb0 pwsb0_1 pwsb0_2 pwsb0_3 pwsb0_4 pwsb0_5 pwsb0_6 pwsb0_7 rsel0_0 rsel0_1 rsel0_2 rsel0_3 rsel0_4 rsel0_5 rsel0_6 rsel0_7 awakey_decoder
CWPWSB0 pwsb0 0 50f
XDEC1 vdd 0 low low low low pwsen wl1_0 wl1_1 wl1_2 wl1_3 wl1_4 wl1_5 wl1_6 wl1_7
+ pwsb1 pwsb1_1 pwsb1_2 pwsb1_3 pwsb1_4 pwsb1_5 pwsb1_6 pwsb1_7 rsel1_0 rsel1_1 rsel1_2 rsel1_3 rsel1_4 rsel1_5 rsel1_6 rsel1_7 awakey_decoder
CWPWSB1 pwsb1 0 50f

* 32 cells, each with its own draw, pull-up side tied to VDD, bitlines held low
Rbl bl 0 1k
XC0 vdd vc0 0 vssp pwsb0 0 bl vdd vdd vdd vdd awakey_cell
XC1 vdd vc1 0 vssp pwsb0 0 bl vdd vdd vdd vdd awakey_cell
XC2 vdd vc2 0 vssp pwsb0 0 bl vdd vdd vdd vdd awakey_cell
XC3 vdd vc3 0 vssp pwsb0 0 bl vdd vdd vdd vdd awakey_cell
XC4 vdd vc4 0 vssp pwsb0 0 bl vdd vdd vdd vdd awakey_cell
XC5 vdd vc5 0 vssp pwsb0 0 bl vdd vdd vdd vdd awakey_cell
XC6 vdd vc6 0 vssp pwsb0 0 bl vdd vdd vdd vdd awakey_cell
XC7 vdd vc7 0 vssp pwsb0 0 bl vdd vdd vdd vdd awakey_cell
XC8 vdd vc8 0 vssp pwsb0 0 bl vdd vdd vdd vdd awakey_cell
XC9 vdd vc9 0 vssp pwsb0 0 bl vdd vdd vdd vdd awakey_cell
XC10 vdd vc10 0 vssp pwsb0 0 bl vdd vdd vdd vdd awakey_cell
XC11 vdd vc11 0 vssp pwsb0 0 bl vdd vdd vdd vdd awakey_cell
XC12 vdd vc12 0 vssp pwsb0 0 bl vdd vdd vdd vdd awakey_cell
XC13 vdd vc13 0 vssp pwsb0 0 bl vdd vdd vdd vdd awakey_cell
XC14 vdd vc14 0 vssp pwsb0 0 bl vdd vdd vdd vdd awakey_cell
XC15 vdd vc15 0 vssp pwsb0 0 bl vdd vdd vdd vdd awakey_cell
XC16 vdd vc16 0 vssp pwsb1 0 bl vdd vdd vdd vdd awakey_cell
XC17 vdd vc17 0 vssp pwsb1 0 bl vdd vdd vdd vdd awakey_cell
XC18 vdd vc18 0 vssp pwsb1 0 bl vdd vdd vdd vdd awakey_cell
XC19 vdd vc19 0 vssp pwsb1 0 bl vdd vdd vdd vdd awakey_cell
XC20 vdd vc20 0 vssp pwsb1 0 bl vdd vdd vdd vdd awakey_cell
XC21 vdd vc21 0 vssp pwsb1 0 bl vdd vdd vdd vdd awakey_cell
XC22 vdd vc22 0 vssp pwsb1 0 bl vdd vdd vdd vdd awakey_cell
XC23 vdd vc23 0 vssp pwsb1 0 bl vdd vdd vdd vdd awakey_cell
XC24 vdd vc24 0 vssp pwsb1 0 bl vdd vdd vdd vdd awakey_cell
XC25 vdd vc25 0 vssp pwsb1 0 bl vdd vdd vdd vdd awakey_cell
XC26 vdd vc26 0 vssp pwsb1 0 bl vdd vdd vdd vdd awakey_cell
XC27 vdd vc27 0 vssp pwsb1 0 bl vdd vdd vdd vdd awakey_cell
XC28 vdd vc28 0 vssp pwsb1 0 bl vdd vdd vdd vdd awakey_cell
XC29 vdd vc29 0 vssp pwsb1 0 bl vdd vdd vdd vdd awakey_cell
XC30 vdd vc30 0 vssp pwsb1 0 bl vdd vdd vdd vdd awakey_cell
XC31 vdd vc31 0 vssp pwsb1 0 bl vdd vdd vdd vdd awakey_cell

* The netlist is a copy (benches/offset/inject.py) whose awakey_cell has a DC source in
* series with the gate of its Q inverter, so each instance has its own (v.xc0.voffset).

* Tighten reltol from 1e-3 to 1e-5. At the default the step control leaves about a millivolt
* of error in Q - QB during the fast power-up, and at ff_hot the decision then changes back
* and forth as the offset source moves by 1 mV.
.options bypass=1 reltol=1e-5
.tran 20p 40n 0 0.1n
.control
set num_threads=1
set cells = 32
save none
save v(vdd)
let k = 0
while k lt $cells
  save v(xc{$&k}.q) v(xc{$&k}.qb)
  let k = k + 1
end

* Bisect each cell's gate-series source over +-200 mV, in volts. Step -2 runs the low end,
* which must give Q = 1 in every cell, and step -1 the high end, which must give Q = 0.
let lo = vector($cells)*0 - 0.2
let hi = vector($cells)*0 + 0.2
let mid = lo
let d = vector($cells)*0
let step = -2
while step lt 13
  if step eq -1
    let mid = hi
  end
  if step ge 0
    let mid = (lo + hi)/2
  end
  let k = 0
  while k lt $cells
    let value = mid[k]
    alter v.xc{$&k}.voffset dc = value
    let k = k + 1
  end
  run
  let n = length(time) - 1
  let level = 0.5*v(vdd)[n]
  let k = 0
  while k lt $cells
    let d[k] = v(xc{$&k}.q)[n] - v(xc{$&k}.qb)[n]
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
while k lt $cells
  let pull = flip[k]
  echo "sample_offset_mv = $&pull"
  let k = k + 1
end
.endc
.end
