Awakey read timer testbench

* supply
VDD vdd 0 {vdd}
VSS vss 0 0

* fuse read at 5 ns, state read at 35 ns, program from 60 ns
VRE res 0 PWL(0 0 5n 0 5.15n {vdd} 25n {vdd} 25.15n 0 35n 0 35.15n {vdd} 55n {vdd} 55.15n 0)
VSRD srds 0 PWL(0 0 33n 0 33.15n {vdd} 57n {vdd} 57.15n 0)
VPGM pgms 0 PWL(0 0 60n 0 60.15n {vdd} 80n {vdd} 80.15n 0)

* address 00, then 10, 11, 01 and 00 again
VA0 a0s 0 PWL(0 0 32n 0 32.15n {vdd} 85n {vdd} 85.15n 0)
VA1 a1s 0 PWL(0 0 4n 0 4.15n {vdd} 58n {vdd} 58.15n 0)
RRE res re 500
RSRD srds srd 500
RPGM pgms pgm 500
RA0 a0s a0 500
RA1 a1s a1 500

X1 vdd vss re a0 a1 srd pgm wlen hdren blpre keepen sae done p0 p1 p2 p3
+ gsel0 gsel1 gsel2 gsel3 awakey_timer

* loads
CWLEN wlen 0 0.1p $ eight decoder gates and wire estimate
CHDREN hdren 0 0.3p $ 32 header drivers and wire estimate
CBLPRE blpre 0 50f $ 16 predischarge gates and wire estimate
CKEEPEN keepen 0 50f $ four column blocks and wire estimate
CSAE sae 0 120f $ four latches and wire estimate
CDONE done 0 50f $ pin
CP0 p0 0 100f $ four column blocks and wire estimate
CP1 p1 0 100f $ four column blocks and wire estimate
CP2 p2 0 100f $ four column blocks and wire estimate
CP3 p3 0 100f $ four column blocks and wire estimate
CGSEL0 gsel0 0 60f $ eight header drivers and wire estimate
CGSEL1 gsel1 0 60f $ eight header drivers and wire estimate
CGSEL2 gsel2 0 60f $ eight header drivers and wire estimate
CGSEL3 gsel3 0 60f $ eight header drivers and wire estimate

.tran 5p 95n
.control
set num_threads=1
save vdd re wlen hdren blpre keepen sae done p0 p1 p2 p3 gsel0 gsel1 gsel2 gsel3 vdd#branch
echo "running the timer transient"
run
meas tran vs find v(vdd) at=1n
let v10 = 0.1*vs
let v50 = 0.5*vs
let v90 = 0.9*vs
let errors = 0

* logic levels in each settled window, a failed measure keeps its sentinel and counts
echo "checking logic levels"
foreach node blpre p0 gsel0 gsel1 gsel2 gsel3
  let lvl = -1
  meas tran lvl min v($node) from=1n to=3.5n
  if lvl lt v90
    echo "idle: $node not high"
    let errors = errors + 1
  end
end
foreach node wlen hdren keepen sae done p1 p2 p3
  let lvl = 99
  meas tran lvl max v($node) from=1n to=3.5n
  if lvl gt v10
    echo "idle: $node not low"
    let errors = errors + 1
  end
end
foreach node keepen sae done p2 gsel0 gsel1 gsel2 gsel3
  let lvl = -1
  meas tran lvl min v($node) from=20n to=24.5n
  if lvl lt v90
    echo "fuse read after DONE: $node not high"
    let errors = errors + 1
  end
end
foreach node wlen hdren blpre p0 p1 p3
  let lvl = 99
  meas tran lvl max v($node) from=20n to=24.5n
  if lvl gt v10
    echo "fuse read after DONE: $node not low"
    let errors = errors + 1
  end
end
foreach node sae done p3 gsel0 gsel1 gsel2 gsel3
  let lvl = -1
  meas tran lvl min v($node) from=50n to=54.5n
  if lvl lt v90
    echo "state read after DONE: $node not high"
    let errors = errors + 1
  end
end
foreach node wlen blpre p0 p1 p2
  let lvl = 99
  meas tran lvl max v($node) from=50n to=54.5n
  if lvl gt v10
    echo "state read after DONE: $node not low"
    let errors = errors + 1
  end
end
foreach node hdren keepen
  let lvl = 99
  meas tran lvl max v($node) from=33n to=58n
  if lvl gt v10
    echo "state read: $node not low"
    let errors = errors + 1
  end
end
foreach node hdren blpre p1 gsel1
  let lvl = -1
  meas tran lvl min v($node) from=63n to=78n
  if lvl lt v90
    echo "program: $node not high"
    let errors = errors + 1
  end
end
foreach node wlen keepen sae done p0 p2 p3 gsel0 gsel2 gsel3
  let lvl = 99
  meas tran lvl max v($node) from=63n to=78n
  if lvl gt v10
    echo "program: $node not low"
    let errors = errors + 1
  end
end
foreach node blpre p0 gsel0 gsel1 gsel2 gsel3
  let lvl = -1
  meas tran lvl min v($node) from=88n to=95n
  if lvl lt v90
    echo "idle again: $node not high"
    let errors = errors + 1
  end
end
foreach node wlen hdren keepen sae done p1 p2 p3
  let lvl = 99
  meas tran lvl max v($node) from=88n to=95n
  if lvl gt v10
    echo "idle again: $node not low"
    let errors = errors + 1
  end
end
echo "logic_errors = $&errors"

* fuse read opening edges
meas tran t_wlen trig v(re) val=$&v50 rise=1 targ v(wlen) val=$&v50 rise=1
meas tran t_hdren trig v(re) val=$&v50 rise=1 targ v(hdren) val=$&v50 rise=1
meas tran t_blpre trig v(re) val=$&v50 rise=1 targ v(blpre) val=$&v50 fall=1
meas tran t_keepen trig v(re) val=$&v50 rise=1 targ v(keepen) val=$&v50 rise=1
let wlen_ns = t_wlen*1e9
let hdren_ns = t_hdren*1e9
let blpre_ns = t_blpre*1e9
let keepen_ns = t_keepen*1e9
echo "wlen_ns = $&wlen_ns"
echo "hdren_ns = $&hdren_ns"
echo "blpre_ns = $&blpre_ns"
echo "keepen_ns = $&keepen_ns"

* sense enable, DONE and the closing edges
meas tran t_sae trig v(re) val=$&v50 rise=1 targ v(sae) val=$&v50 rise=1
meas tran t_done trig v(re) val=$&v50 rise=1 targ v(done) val=$&v50 rise=1
meas tran t_wlen_off trig v(done) val=$&v50 rise=1 targ v(wlen) val=$&v50 fall=1
meas tran t_hdren_off trig v(done) val=$&v50 rise=1 targ v(hdren) val=$&v50 fall=1
let sae_ns = t_sae*1e9
let done_ns = t_done*1e9
let settle_ns = (t_done - t_sae)*1e9
let wlen_close_ns = t_wlen_off*1e9
let hdren_close_ns = t_hdren_off*1e9
echo "sae_ns = $&sae_ns"
echo "done_ns = $&done_ns"
echo "settle_ns = $&settle_ns"
echo "wlen_close_ns = $&wlen_close_ns"
echo "hdren_close_ns = $&hdren_close_ns"

* RE falling
meas tran t_sae_off trig v(re) val=$&v50 fall=1 targ v(sae) val=$&v50 fall=1
meas tran t_done_off trig v(re) val=$&v50 fall=1 targ v(done) val=$&v50 fall=1
meas tran t_blpre_on trig v(re) val=$&v50 fall=1 targ v(blpre) val=$&v50 rise=1
meas tran t_keepen_off trig v(re) val=$&v50 fall=1 targ v(keepen) val=$&v50 fall=1
let sae_fall_ns = t_sae_off*1e9
let done_fall_ns = t_done_off*1e9
let blpre_rise_ns = t_blpre_on*1e9
let keepen_fall_ns = t_keepen_off*1e9
echo "sae_fall_ns = $&sae_fall_ns"
echo "done_fall_ns = $&done_fall_ns"
echo "blpre_rise_ns = $&blpre_rise_ns"
echo "keepen_fall_ns = $&keepen_fall_ns"

* no reopening of WLEN or HDREN as DONE falls
meas tran g_wlen max v(wlen) from=25n to=32n
meas tran g_hdren max v(hdren) from=25n to=32n
let enable_glitch_mv = 1000*max(g_wlen, g_hdren)
echo "enable_glitch_mv = $&enable_glitch_mv"

* state read timing
meas tran t_sae2 trig v(re) val=$&v50 rise=2 targ v(sae) val=$&v50 rise=2
meas tran t_done2 trig v(re) val=$&v50 rise=2 targ v(done) val=$&v50 rise=2
let state_sae_ns = t_sae2*1e9
let state_done_ns = t_done2*1e9
echo "state_sae_ns = $&state_sae_ns"
echo "state_done_ns = $&state_done_ns"

* supply charge of one fuse read, as a magnitude
meas tran q_read integ i(VDD) from=4.5n to=31n
let read_charge_pc = abs(q_read)*1e12
echo "read_charge_pc = $&read_charge_pc"
.endc
.end
