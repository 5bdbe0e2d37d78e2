* Awakey column testbench

VDD vdd 0 {vdd}

* hold the bitlines with sources, column 0 at the trip level
VB0 bl0 0 {vdd/4}
VB1 bl1 0 0.3
VB2 bl2 0 0.7
VB3 bl3 0 0.1
VP0 p0 0 pwl(0 {vdd} 30n {vdd} 30.2n 0)
VP1 p1 0 pwl(0 0 30n 0 30.2n {vdd} 40n {vdd} 40.2n 0)
VP2 p2 0 pwl(0 0 40n 0 40.2n {vdd} 50n {vdd} 50.2n 0)
VP3 p3 0 pwl(0 0 50n 0 50.2n {vdd})
VKEEPEN keepen 0 pwl(0 {vdd} 20n {vdd} 20.2n 0 25n 0 25.2n {vdd})
VMARGIN margin 0 pwl(0 0 10n 0 10.2n {vdd} 20n {vdd} 20.2n 0)
XKEEP vdd 0 bl0 bl1 bl2 bl3 p0 p1 p2 p3 0 keepen margin 0 0 0 0 ilk0 ilk1 ilk2 ilk3 sa awakey_column
CSA sa 0 20f $ wire and latch input estimate

* predischarge from 1.3 V, with eight rows of MREAD and wire on each bitline
VBLPRE blpre 0 pwl(0 0 1n 0 1.2n {vdd})
VPROG prog 0 pulse(0 {vdd} 2n 0.2n 0.2n 10n 20n)
XPRE vdd 0 pb0 pb1 pb2 pb3 0 0 0 0 blpre 0 0 prog 0 0 0 il0 il1 il2 il3 psa awakey_column
XLD0 0 0 pb0 0 sky130_fd_pr__nfet_01v8 w=128 l=0.15 nf=16 ad=18.56 as=37.12 pd=144 ps=288
XLD1 0 0 pb1 0 sky130_fd_pr__nfet_01v8 w=128 l=0.15 nf=16 ad=18.56 as=37.12 pd=144 ps=288
XLD2 0 0 pb2 0 sky130_fd_pr__nfet_01v8 w=128 l=0.15 nf=16 ad=18.56 as=37.12 pd=144 ps=288
XLD3 0 0 pb3 0 sky130_fd_pr__nfet_01v8 w=128 l=0.15 nf=16 ad=18.56 as=37.12 pd=144 ps=288
CPB0 pb0 0 40f $ wire estimate
CPB1 pb1 0 40f $ wire estimate
CPB2 pb2 0 40f $ wire estimate
CPB3 pb3 0 40f $ wire estimate
CIL0 il0 0 60f $ eight rows of gates and wire
CIL1 il1 0 60f $ eight rows of gates and wire
CIL2 il2 0 60f $ eight rows of gates and wire
CIL3 il3 0 60f $ eight rows of gates and wire
.ic v(pb0)=1.3 v(pb1)=1.3 v(pb2)=1.3 v(pb3)=1.3

.control
set num_threads=1
echo "running keeper, mux, predischarge and program data phases"
tran 10p 60n 0 20p
let vdd_v = v(vdd)[0]
let half = vdd_v/2

echo "checking keeper strength at the trip level"
meas tran ifull find i(vb0) at=9n
meas tran imargin find i(vb0) at=19n
meas tran ioff0 find i(vb0) at=24n
meas tran iunsel find i(vb0) at=35n
let keeper_full_ohm = -(vdd_v/4)/ifull
let keeper_margin_ohm = -(vdd_v/4)/imargin
let keeper_ratio = keeper_margin_ohm/keeper_full_ohm
let keeper_off_na = 1e9*max(abs(ioff0), abs(iunsel))
echo "keeper_full_ohm = $&keeper_full_ohm"
echo "keeper_margin_ohm = $&keeper_margin_ohm"
echo "keeper_ratio = $&keeper_ratio"
echo "keeper_off_na = $&keeper_off_na"

echo "checking the mux"
meas tran sa0 find v(sa) at=9n
meas tran sa1 find v(sa) at=39n
meas tran sa2 find v(sa) at=49n
meas tran sa3 find v(sa) at=59n
let error0 = abs(sa0 - vdd_v/4)
let error1 = abs(sa1 - 0.3)
let error2 = abs(sa2 - 0.7)
let error3 = abs(sa3 - 0.1)
let mux_error_mv = 1000*max(max(error0, error1), max(error2, error3))
echo "mux_error_mv = $&mux_error_mv"
meas tran tsel when v(p1)=$&half rise=1
meas tran tsa when v(sa)=0.31 fall=1 td=$&tsel
let mux_switch_ns = 1e9*(tsa - tsel)
echo "mux_switch_ns = $&mux_switch_ns"

echo "checking predischarge"
meas tran tpre when v(blpre)=$&half rise=1
meas tran tlow0 when v(pb0)=0.02 fall=1
meas tran tlow3 when v(pb3)=0.02 fall=1
let predischarge_ns = 1e9*(max(tlow0, tlow3) - tpre)
echo "predischarge_ns = $&predischarge_ns"

echo "checking the program data driver"
meas tran idle_high find v(il0) at=1.9n
meas tran active_low find v(il0) at=11n
meas tran other_high find v(il1) at=11n
let in_low_logic_ok = (idle_high gt 0.9*vdd_v) * (active_low lt 0.1*vdd_v) * (other_high gt 0.9*vdd_v)
echo "in_low_logic_ok = $&in_low_logic_ok"
meas tran f90 when v(il0)='0.9*vdd_v' fall=1
meas tran f10 when v(il0)='0.1*vdd_v' fall=1
meas tran r10 when v(il0)='0.1*vdd_v' rise=1
meas tran r90 when v(il0)='0.9*vdd_v' rise=1
let in_low_fall_ns = 1e9*(f10 - f90)
let in_low_rise_ns = 1e9*(r90 - r10)
echo "in_low_fall_ns = $&in_low_fall_ns"
echo "in_low_rise_ns = $&in_low_rise_ns"
.endc

.end
