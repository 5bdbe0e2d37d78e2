Awakey model blocks: mismatch of the cell pair
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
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

* offset fixture on Q and QB
* The fixture holds Q and QB at +-dV/2 until PWSB is below 0.25 V, then lets go; it is a probe
* of the bench, not part of the cell.
.model release sw vt=0.25 vh=0.01 ron=10 roff=1e13
VQ0 oq0 0 0
VB0 ob0 0 0
S0Q xc0.q oq0 pwsb0 0 release
S0B xc0.qb ob0 pwsb0 0 release
VQ1 oq1 0 0
VB1 ob1 0 0
S1Q xc1.q oq1 pwsb0 0 release
S1B xc1.qb ob1 pwsb0 0 release
VQ2 oq2 0 0
VB2 ob2 0 0
S2Q xc2.q oq2 pwsb0 0 release
S2B xc2.qb ob2 pwsb0 0 release
VQ3 oq3 0 0
VB3 ob3 0 0
S3Q xc3.q oq3 pwsb0 0 release
S3B xc3.qb ob3 pwsb0 0 release
VQ4 oq4 0 0
VB4 ob4 0 0
S4Q xc4.q oq4 pwsb0 0 release
S4B xc4.qb ob4 pwsb0 0 release
VQ5 oq5 0 0
VB5 ob5 0 0
S5Q xc5.q oq5 pwsb0 0 release
S5B xc5.qb ob5 pwsb0 0 release
VQ6 oq6 0 0
VB6 ob6 0 0
S6Q xc6.q oq6 pwsb0 0 release
S6B xc6.qb ob6 pwsb0 0 release
VQ7 oq7 0 0
VB7 ob7 0 0
S7Q xc7.q oq7 pwsb0 0 release
S7B xc7.qb ob7 pwsb0 0 release
VQ8 oq8 0 0
VB8 ob8 0 0
S8Q xc8.q oq8 pwsb0 0 release
S8B xc8.qb ob8 pwsb0 0 release
VQ9 oq9 0 0
VB9 ob9 0 0
S9Q xc9.q oq9 pwsb0 0 release
S9B xc9.qb ob9 pwsb0 0 release
VQ10 oq10 0 0
VB10 ob10 0 0
S10Q xc10.q oq10 pwsb0 0 release
S10B xc10.qb ob10 pwsb0 0 release
VQ11 oq11 0 0
VB11 ob11 0 0
S11Q xc11.q oq11 pwsb0 0 release
S11B xc11.qb ob11 pwsb0 0 release
VQ12 oq12 0 0
VB12 ob12 0 0
S12Q xc12.q oq12 pwsb0 0 release
S12B xc12.qb ob12 pwsb0 0 release
VQ13 oq13 0 0
VB13 ob13 0 0
S13Q xc13.q oq13 pwsb0 0 release
S13B xc13.qb ob13 pwsb0 0 release
VQ14 oq14 0 0
VB14 ob14 0 0
S14Q xc14.q oq14 pwsb0 0 release
S14B xc14.qb ob14 pwsb0 0 release
VQ15 oq15 0 0
VB15 ob15 0 0
S15Q xc15.q oq15 pwsb0 0 release
S15B xc15.qb ob15 pwsb0 0 release
VQ16 oq16 0 0
VB16 ob16 0 0
S16Q xc16.q oq16 pwsb1 0 release
S16B xc16.qb ob16 pwsb1 0 release
VQ17 oq17 0 0
VB17 ob17 0 0
S17Q xc17.q oq17 pwsb1 0 release
S17B xc17.qb ob17 pwsb1 0 release
VQ18 oq18 0 0
VB18 ob18 0 0
S18Q xc18.q oq18 pwsb1 0 release
S18B xc18.qb ob18 pwsb1 0 release
VQ19 oq19 0 0
VB19 ob19 0 0
S19Q xc19.q oq19 pwsb1 0 release
S19B xc19.qb ob19 pwsb1 0 release
VQ20 oq20 0 0
VB20 ob20 0 0
S20Q xc20.q oq20 pwsb1 0 release
S20B xc20.qb ob20 pwsb1 0 release
VQ21 oq21 0 0
VB21 ob21 0 0
S21Q xc21.q oq21 pwsb1 0 release
S21B xc21.qb ob21 pwsb1 0 release
VQ22 oq22 0 0
VB22 ob22 0 0
S22Q xc22.q oq22 pwsb1 0 release
S22B xc22.qb ob22 pwsb1 0 release
VQ23 oq23 0 0
VB23 ob23 0 0
S23Q xc23.q oq23 pwsb1 0 release
S23B xc23.qb ob23 pwsb1 0 release
VQ24 oq24 0 0
VB24 ob24 0 0
S24Q xc24.q oq24 pwsb1 0 release
S24B xc24.qb ob24 pwsb1 0 release
VQ25 oq25 0 0
VB25 ob25 0 0
S25Q xc25.q oq25 pwsb1 0 release
S25B xc25.qb ob25 pwsb1 0 release
VQ26 oq26 0 0
VB26 ob26 0 0
S26Q xc26.q oq26 pwsb1 0 release
S26B xc26.qb ob26 pwsb1 0 release
VQ27 oq27 0 0
VB27 ob27 0 0
S27Q xc27.q oq27 pwsb1 0 release
S27B xc27.qb ob27 pwsb1 0 release
VQ28 oq28 0 0
VB28 ob28 0 0
S28Q xc28.q oq28 pwsb1 0 release
S28B xc28.qb ob28 pwsb1 0 release
VQ29 oq29 0 0
VB29 ob29 0 0
S29Q xc29.q oq29 pwsb1 0 release
S29B xc29.qb ob29 pwsb1 0 release
VQ30 oq30 0 0
VB30 ob30 0 0
S30Q xc30.q oq30 pwsb1 0 release
S30B xc30.qb ob30 pwsb1 0 release
VQ31 oq31 0 0
VB31 ob31 0 0
S31Q xc31.q oq31 pwsb1 0 release
S31B xc31.qb ob31 pwsb1 0 release

.options bypass=1
.tran 20p 40n 0 0.1n
.control
set num_threads=1
set cells = 32
save none
let k = 0
while k lt $cells
  save v(xc{$&k}.q) v(xc{$&k}.qb)
  let k = k + 1
end

* bisect each cell's flip point of dV = Q - QB over +-150 mV
let lo = vector($cells)*0 - 0.15
let hi = vector($cells)*0 + 0.15
let step = 0
while step lt 12
  let mid = (lo + hi)/2
  let k = 0
  while k lt $cells
    let half = mid[k]/2
    alter vq$&k dc = half
    alter vb$&k dc = -half
    let k = k + 1
  end
  run
  let n = length(time) - 1
  let k = 0
  while k lt $cells
    let d = v(xc{$&k}.q)[n] - v(xc{$&k}.qb)[n]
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

* print each cell's pull towards Q = 1, the negated flip point
let flip = 1000*(lo + hi)/2
let k = 0
while k lt $cells
  let pull = -flip[k]
  echo "sample_offset_mv = $&pull"
  let k = k + 1
end
.endc
.end
