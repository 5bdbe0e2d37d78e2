Awakey header driver testbench

* supply
VDD vdd 0 {vdd}
VSS vss 0 0

* row and group select, both dropped once near the end
VRSEL rsels 0 PWL(0 {vdd} 72n {vdd} 72.15n 0)
VGSEL gsels 0 PWL(0 {vdd} 80n {vdd} 80.15n 0 84n 0 84.15n {vdd})
RRSEL rsels rsel 500
RGSEL gsels gsel 500
VRSEL2 rsel2s 0 PWL(0 {vdd} 72n {vdd} 72.15n 0 84n 0 84.15n {vdd})
RRSEL2 rsel2s rsel2 500

* read pulse, program window, then two pulses with the driver deselected
VHDREN hdrens 0 PWL(0 0 2n 0 2.15n {vdd} 8n {vdd} 8.15n 0 20n 0 20.15n {vdd} 70n {vdd} 70.15n 0
+ 74n 0 74.15n {vdd} 78n {vdd} 78.15n 0 81n 0 81.15n {vdd} 83n {vdd} 83.15n 0)
RHDREN hdrens hdren 200

* state-read pull-up pulse
VPUEN puens 0 PWL(0 0 10n 0 10.15n {vdd} 14n {vdd} 14.15n 0)
RPUEN puens puen 500

* driver with the header gate as a lumped load, on its own supply meter
VDD1 vdd vdd1 0
X1 vdd1 vss rsel gsel hdren puen hdrb1 pub1 awakey_header_driver
CHDRB1 hdrb1 0 1.2p
CHDRW1 hdrb1 0 0.1p $ wire estimate
CPUB1 pub1 0 5f $ pull-up gate and wire estimate

* driver with the header itself, for HT and the program hazard
X2 vdd vss rsel2 gsel hdren puen hdrb2 pub2 awakey_header_driver
CHDRW2 hdrb2 0 0.1p $ wire estimate
CPUB2 pub2 0 5f $ pull-up gate and wire estimate
RVDDW vdd vddh 2 $ array supply wiring estimate
XMHDR ht hdrb2 vddh vddh sky130_fd_pr__pfet_01v8 w=700 l=0.15 nf=20 ad=101.5 as=116 pd=735 ps=770
CHT ht 0 0.15p $ four fuse bottoms and wire estimate
RREAD ht 0 450 $ four read paths to the keepers

* four cells programming at once through their fuses, gate edge of 2 ns
VDA da 0 PWL(0 0 30n 0 32n {vdd} 50n {vdd} 52n 0)
RVSSPW vssp 0 2 $ program return wiring estimate
RF0 ht fb0 20
RF1 ht fb1 20
RF2 ht fb2 20
RF3 ht fb3 20
XMP0 fb0 da vssp 0 sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=11.6 pd=68 ps=72
XMP1 fb1 da vssp 0 sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=11.6 pd=68 ps=72
XMP2 fb2 da vssp 0 sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=11.6 pd=68 ps=72
XMP3 fb3 da vssp 0 sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=11.6 pd=68 ps=72

.tran 5p 90n
.control
set num_threads=1
save vdd hdren puen hdrb1 pub1 hdrb2 ht vssp vdd1#branch
echo "running the header driver transient"
run
meas tran vs find v(vdd) at=1n
let v10 = 0.1*vs
let v50 = 0.5*vs
let v90 = 0.9*vs

* header gate edges with the lumped load
meas tran t_on trig v(hdren) val=$&v50 rise=1 targ v(hdrb1) val=$&v10 fall=1
meas tran t_off trig v(hdren) val=$&v50 fall=1 targ v(hdrb1) val=$&v90 rise=1
let hdrb_fall_ns = t_on*1e9
let hdrb_rise_ns = t_off*1e9
echo "hdrb_fall_ns = $&hdrb_fall_ns"
echo "hdrb_rise_ns = $&hdrb_rise_ns"

* header gate and HT with the real header
meas tran t_on2 trig v(hdren) val=$&v50 rise=1 targ v(hdrb2) val=$&v10 fall=1
meas tran t_ht trig v(hdren) val=$&v50 rise=1 targ v(ht) val=$&v90 rise=1
let hdrb_header_fall_ns = t_on2*1e9
let ht_rise_ns = t_ht*1e9
echo "hdrb_header_fall_ns = $&hdrb_header_fall_ns"
echo "ht_rise_ns = $&ht_rise_ns"

* pull-up gate
meas tran t_pu_on trig v(puen) val=$&v50 rise=1 targ v(pub1) val=$&v10 fall=1
meas tran t_pu_off trig v(puen) val=$&v50 fall=1 targ v(pub1) val=$&v90 rise=1
let pub_fall_ns = t_pu_on*1e9
let pub_rise_ns = t_pu_off*1e9
echo "pub_fall_ns = $&pub_fall_ns"
echo "pub_rise_ns = $&pub_rise_ns"

* program hazard: gate held at VSS under full current
let iprog = v(vssp)/2
meas tran i_prog max iprog from=33n to=50n
meas tran ht_prog min v(ht) from=30n to=60n
meas tran g_hi max v(hdrb2) from=29n to=65n
meas tran g_lo min v(hdrb2) from=29n to=65n
let prog_current_ma = 1000*i_prog
let hdrb_prog_peak_mv = 1000*max(g_hi, -g_lo)
echo "prog_current_ma = $&prog_current_ma"
echo "ht_prog_min_v = $&ht_prog"
echo "hdrb_prog_peak_mv = $&hdrb_prog_peak_mv"

* deselected by RSEL, then by GSEL
meas tran d_rsel min v(hdrb1) from=73n to=79n
meas tran d_gsel min v(hdrb1) from=80.5n to=83.9n
let hdrb_desel_droop_mv = 1000*(vs - min(d_rsel, d_gsel))
echo "hdrb_desel_droop_mv = $&hdrb_desel_droop_mv"

* supply charge of the lumped driver for one read pulse, as a magnitude
meas tran q_hdr integ i(VDD1) from=1n to=9.9n
let read_charge_pc = abs(q_hdr)*1e12
echo "read_charge_pc = $&read_charge_pc"
.endc
.end
