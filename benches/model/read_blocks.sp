Awakey model blocks: read timing and trip levels
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/include/pins.sp
.include $ROOT/benches/include/fuse.sp

* supplies
Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
Vvssp vssp 0 0
Vrb2 rb2 0 2
Vrb3 rb3 0 3
Vrb5 rb5 0 5
Vhigh high 0 {vdd}
Vlow low 0 0

* eight reads of row 7, 25 ns apart: field p = 0 3 1 2, then margin p = 0 1 2 3
Vre re_in 0 PULSE(0 {vdd} 5n 0.2n 0.2n 14.8n 25n 8)
Va0 a0_in 0 PWL(0 0 27.5n 0 27.7n {vdd} 77.5n {vdd} 77.7n 0 127.5n 0 127.7n {vdd} 152.5n {vdd} 152.7n 0
+ 177.5n 0 177.7n {vdd})
Va1 a1_in 0 PWL(0 0 27.5n 0 27.7n {vdd} 52.5n {vdd} 52.7n 0 77.5n 0 77.7n {vdd} 102.5n {vdd} 102.7n 0
+ 152.5n 0 152.7n {vdd})
Vmargin margin_in 0 PWL(0 0 102.5n 0 102.7n {vdd})

* buffer the pins on the logic supply
XPINS vddl 0 re_in a0_in a1_in high high high margin_in low low low low
+ low low low low low low low low low low low low low low low low
+ re a0 a1 a2 a3 a4 margin srd pgm pwsen puen
+ prog0 prog1 prog2 prog3 prog4 prog5 prog6 prog7 prog8 prog9 prog10 prog11 prog12 prog13 prog14 prog15
+ awakey_pin_buffers

* timer and decoder
XTIMER vdd 0 re a0 a1 srd pgm wlen hdren blpre keepen sae done p0 p1 p2 p3 gsel0 gsel1 gsel2 gsel3 awakey_timer
XDEC vdd 0 a2 a3 a4 wlen pwsen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 pwsb0 pwsb1 pwsb2 pwsb3 pwsb4 pwsb5 pwsb6 pwsb7
+ rsel0 rsel1 rsel2 rsel3 rsel4 rsel5 rsel6 rsel7 awakey_decoder

* one header group of row 7 with its driver
XHD vdd 0 rsel7 gsel0 hdren puen hdrb pub awakey_header_driver
XG vdd 0 vssp pwsb7 wl7 bl0 bl1 bl2 bl3 in_low0 in_low1 in_low2 in_low3 hdrb pub ht fb0 fb1 fb2 fb3 awakey_group

* fuses of 20, 2k, 3k and 5k ohm
XF0 ht fb0 rb5 awakey_fuse
XF1 ht fb1 rb2 awakey_fuse
XF2 ht fb2 rb3 awakey_fuse
XF3 ht fb3 rb5 awakey_fuse
.ic v(xf1.s)=1 v(xf2.s)=1 v(xf3.s)=1

* column, latch and reference of the group
XCOL vdd 0 bl0 bl1 bl2 bl3 p0 p1 p2 p3 blpre keepen margin prog0 prog1 prog2 prog3 in_low0 in_low1 in_low2 in_low3 sa awakey_column
XSENSE vdd 0 sa vref sae dout awakey_sense
XREF vdd 0 vref awakey_reference

* the other three columns and latches load BLPRE, KEEPEN, MARGIN, P, SAE and VREF
XCOLL1 vdd 0 blx4 blx5 blx6 blx7 p0 p1 p2 p3 blpre keepen margin low low low low inx4 inx5 inx6 inx7 sax1 awakey_column
XCOLL2 vdd 0 blx8 blx9 blx10 blx11 p0 p1 p2 p3 blpre keepen margin low low low low inx8 inx9 inx10 inx11 sax2 awakey_column
XCOLL3 vdd 0 blx12 blx13 blx14 blx15 p0 p1 p2 p3 blpre keepen margin low low low low inx12 inx13 inx14 inx15 sax3 awakey_column
XSENSEL1 vdd 0 sax1 vref sae doutx1 awakey_sense
XSENSEL2 vdd 0 sax2 vref sae doutx2 awakey_sense
XSENSEL3 vdd 0 sax3 vref sae doutx3 awakey_sense

* the other 12 cells of row 7 on WL7, as one device
XLWL7 0 wl7 0 0 sky130_fd_pr__nfet_01v8 w=192 l=0.15 nf=48 ad=27.84 as=34.8 pd=216 ps=240

* the read devices of rows 0 to 6 on each bitline
XLBL0 vdd 0 bl0 0 sky130_fd_pr__nfet_01v8 w=112 l=0.15 nf=28 ad=16.24 as=20.3 pd=126 ps=140
XLBL1 vdd 0 bl1 0 sky130_fd_pr__nfet_01v8 w=112 l=0.15 nf=28 ad=16.24 as=20.3 pd=126 ps=140
XLBL2 vdd 0 bl2 0 sky130_fd_pr__nfet_01v8 w=112 l=0.15 nf=28 ad=16.24 as=20.3 pd=126 ps=140
XLBL3 vdd 0 bl3 0 sky130_fd_pr__nfet_01v8 w=112 l=0.15 nf=28 ad=16.24 as=20.3 pd=126 ps=140

* the other 31 header drivers on HDREN, 3 on RSEL7 and 7 on GSEL0
* A driver puts 3.5/5 um of gate on RSEL, 1.5/3 um on GSEL and HDREN.
XLHDRENP vdd hdren vdd vdd sky130_fd_pr__pfet_01v8 w=46.5 l=0.15 ad=13.485 as=13.485 pd=93.58 ps=93.58
XLHDRENN 0 hdren 0 0 sky130_fd_pr__nfet_01v8 w=93 l=0.15 ad=26.97 as=26.97 pd=186.58 ps=186.58
XLRSELP vdd rsel7 vdd vdd sky130_fd_pr__pfet_01v8 w=10.5 l=0.15 ad=3.045 as=3.045 pd=21.58 ps=21.58
XLRSELN 0 rsel7 0 0 sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
XLGSELP vdd gsel0 vdd vdd sky130_fd_pr__pfet_01v8 w=10.5 l=0.15 ad=3.045 as=3.045 pd=21.58 ps=21.58
XLGSELN 0 gsel0 0 0 sky130_fd_pr__nfet_01v8 w=21 l=0.15 ad=6.09 as=6.09 pd=42.58 ps=42.58

* wire estimates of the critical netlist
CW_BL0 bl0 0 30f
CW_BL1 bl1 0 30f
CW_BL2 bl2 0 30f
CW_BL3 bl3 0 30f
CW_BLX4 blx4 0 142f
CW_BLX5 blx5 0 142f
CW_BLX6 blx6 0 142f
CW_BLX7 blx7 0 142f
CW_BLX8 blx8 0 142f
CW_BLX9 blx9 0 142f
CW_BLX10 blx10 0 142f
CW_BLX11 blx11 0 142f
CW_BLX12 blx12 0 142f
CW_BLX13 blx13 0 142f
CW_BLX14 blx14 0 142f
CW_BLX15 blx15 0 142f
CW_WL7 wl7 0 50f
CW_RSEL7 rsel7 0 50f
CW_GSEL0 gsel0 0 20f
CW_HDREN hdren 0 60f
CW_SAE sae 0 50f
CW_VREF vref 0 50f
CW_BLPRE blpre 0 50f
CW_KEEPEN keepen 0 50f
CW_P0 p0 0 50f
CW_P1 p1 0 50f
CW_P2 p2 0 50f
CW_P3 p3 0 50f
CDOUT dout 0 50f
CDONE done 0 50f

* start the latch at 0, so that the first read raises DOUT and the second lowers it
.ic v(xsense.q)=0 v(xsense.qb)={vdd}

.options bypass=1
* keep the truncation check tight: a self-timed latch decision must not fall inside one step
.options trtol=1
.tran 0.05n 200n 0 0.5n
.control
set num_threads=1
save vdd re sae done dout wlen hdren wl7 ht sa vref bl0 bl1 bl2 bl3
run

let half = v(vdd)[0]/2
let high = 0.9*v(vdd)[0]


* edges of the first read
meas tran t_re when v(re)=$&half rise=1
meas tran t_re_fall when v(re)=$&half fall=1
meas tran t_sae when v(sae)=$&half rise=1
meas tran t_done when v(done)=$&half rise=1
meas tran t_done_fall when v(done)=$&half fall=1
meas tran t_wlen when v(wlen)=$&half rise=1
meas tran t_hdren when v(hdren)=$&half rise=1
meas tran t_wl when v(wl7)=$&high rise=1
meas tran t_ht when v(ht)=$&high rise=1
meas tran t_dout_rise when v(dout)=$&half rise=1
let sae_ns = 1e9*(t_sae - t_re)
let done_ns = 1e9*(t_done - t_sae)
let done_fall_ns = 1e9*(t_done_fall - t_re_fall)
let wlen_ns = 1e9*(t_wlen - t_re)
let hdren_ns = 1e9*(t_hdren - t_re)
let wordline_ns = 1e9*(t_wl - t_re)
let header_ns = 1e9*(t_ht - t_re)
let latch_rise_ns = 1e9*(t_dout_rise - t_sae)
echo "sae_ns = $&sae_ns"
echo "done_ns = $&done_ns"
echo "done_fall_ns = $&done_fall_ns"
echo "wlen_ns = $&wlen_ns"
echo "hdren_ns = $&hdren_ns"
echo "wordline_ns = $&wordline_ns"
echo "header_ns = $&header_ns"
echo "latch_rise_ns = $&latch_rise_ns"

* settling of the intact bitline, the last time it is 20 mV short of its level at SAE
meas tran bl_sae find v(bl0) at=t_sae
let bl_near = bl_sae - 0.02
meas tran t_bl when v(bl0)=$&bl_near rise=last from=t_re to=t_sae
let ready_ns = 1e9*(t_bl - t_re)
echo "bitline_ready_ns = $&ready_ns"

* latch fall in the second read (5 kohm, field)
meas tran t_re2 when v(re)=$&half rise=2
meas tran t_sae2 when v(sae)=$&half rise=2
meas tran t_dout_fall when v(dout)=$&half fall=1
let latch_fall_ns = 1e9*(t_dout_fall - t_sae2)
echo "latch_fall_ns = $&latch_fall_ns"

* bitline behind the mux against VREF as SAE rises, read by read
set cases = ( field_20 field_5000 field_2000 field_3000 margin_20 margin_2000 margin_3000 margin_5000 )
let read = 1
while read le 8
  meas tran t_fire when v(sae)=$&half rise=$&read
  meas tran level find v(sa) at=t_fire
  meas tran ref find v(vref) at=t_fire
  let level_mv = 1000*(level - ref)
  echo "level_$cases[$&read]_mv = $&level_mv"
  let read = read + 1
end
echo "vref_v = $&ref"
.endc
.end
