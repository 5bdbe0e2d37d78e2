Awakey fuse model check
.include ../../benches/include/fuse.sp

* cases: 8 mA for 2 us, 5.5 mA for 3 us, 7 mA twice for 0.6 us, 8 mA for 0.8 us
Vrb rb 0 5
I1 0 a1 PWL(0 0 10n 8m 2.01u 8m 2.02u 0)
X1 a1 0 rb awakey_fuse
I2 0 a2 PWL(0 0 10n 5.5m 3.01u 5.5m 3.02u 0)
X2 a2 0 rb awakey_fuse
I3 0 a3 PWL(0 0 10n 7m 0.61u 7m 0.62u 0 1u 0 1.01u 7m 1.61u 7m 1.62u 0)
X3 a3 0 rb awakey_fuse
I4 0 a4 PWL(0 0 10n 8m 0.81u 8m 0.82u 0)
X4 a4 0 rb awakey_fuse
Vr rx 0 PWL(0 0 1n 0.1)
X5 rx 0 rb awakey_fuse

.tran 1n 3.2u
.control
set num_threads=1
run
meas tran t_blow1 when v(x1.s)=0.5 cross=1
meas tran t_s10 when v(x1.s)=0.1 cross=1
meas tran t_s90 when v(x1.s)=0.9 cross=1
meas tran s2 find v(x2.s) at=3.1u
meas tran s3 find v(x3.s) at=3.1u
meas tran s4 find v(x4.s) at=3.1u
meas tran i5 find i(vr) at=100n
echo "blow_us = $&t_blow1"
let ramp = (t_s90 - t_s10)*1e9
echo "ramp_ns = $&ramp"
echo "s2 = $&s2"
echo "s3 = $&s3"
echo "s4 = $&s4"
let r5m = -0.1/i5
echo "fresh_ohm = $&r5m"
.endc
.end
