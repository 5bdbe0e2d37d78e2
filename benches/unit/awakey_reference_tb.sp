* Awakey reference testbench

VDD vdd 0 {vdd}
VDDREF vddref 0 {vdd}
XDUT vddref 0 vref awakey_reference

* fire four latches together, SA well above VREF and then well below
VSAE sae 0 pulse(0 {vdd} 20n 0.2n 0.2n 3n 20n)
VSA sa 0 pwl(0 {vdd/4+0.3} 30n {vdd/4+0.3} 30.2n {vdd/4-0.3})
CSA sa 0 150f $ bitline estimate
XS0 vdd 0 sa vref sae dout0 awakey_sense
XS1 vdd 0 sa vref sae dout1 awakey_sense
XS2 vdd 0 sa vref sae dout2 awakey_sense
XS3 vdd 0 sa vref sae dout3 awakey_sense
CD0 dout0 0 50f $ pin estimate
CD1 dout1 0 50f $ pin estimate
CD2 dout2 0 50f $ pin estimate
CD3 dout3 0 50f $ pin estimate

.control
set num_threads=1
echo "running two firings of four latches"
tran 10p 60n 0 20p
let vdd_v = v(vdd)[0]
meas tran vref_v find v(vref) at=19.9n
meas tran idd_ref find i(vddref) at=19.9n
let ratio = vref_v/vdd_v
let ref_current_ua = -1e6*idd_ref
echo "vref_v = $&vref_v"
echo "vref_ratio = $&ratio"
echo "ref_current_ua = $&ref_current_ua"
meas tran vref_b find v(vref) at=39.9n
meas tran high1 max v(vref) from=19.9n to=23.1n
meas tran low1 min v(vref) from=19.9n to=23.1n
meas tran high2 max v(vref) from=39.9n to=43.1n
meas tran low2 min v(vref) from=39.9n to=43.1n
let kick1 = max(high1 - vref_v, vref_v - low1)
let kick2 = max(high2 - vref_b, vref_b - low2)
let vref_kick_mv = 1000*max(kick1, kick2)
echo "vref_kick_mv = $&vref_kick_mv"
.endc

.end
