Awakey model comparison: transistor read path of the critical row
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/include/pins.sp
.include $ROOT/benches/include/fuse.sp
.include $ROOT/benches/include/critical_row.sp

* supply the core and the pin buffers
Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
Vvssp vssp 0 0
Vrb5 rb5 0 5
Vrb3 rb3 0 3

* read word 2 of row 7 in field mode, then word 3 with MARGIN high
Vre re_in 0 PULSE(0 {vdd} 1n 0.2n 0.2n 14.8n 25n)
Va0 a0_in 0 PWL(0 0 20.5n 0 20.7n {vdd})
Vmargin margin_in 0 PWL(0 0 20.5n 0 20.7n {vdd})
Vhigh high 0 {vdd}
Vlow low 0 0

* buffer the pins on the logic supply
XPINS vddl 0 re_in a0_in high high high high margin_in low low low low
+ low low low low low low low low low low low low low low low low
+ re a0 a1 a2 a3 a4 margin srd pgm pwsen puen
+ prog0 prog1 prog2 prog3 prog4 prog5 prog6 prog7 prog8 prog9 prog10 prog11 prog12 prog13 prog14 prog15
+ awakey_pin_buffers

* attach the fuses: word 2 holds 20, 5k, 20 and 5k ohm, word 3 holds 5k, 3k, 5k and 3k ohm
XF_7_0_0 ht_7_0 fb_7_0_0 rb5 awakey_fuse
XF_7_0_1 ht_7_0 fb_7_0_1 rb5 awakey_fuse
XF_7_0_2 ht_7_0 fb_7_0_2 rb5 awakey_fuse
XF_7_0_3 ht_7_0 fb_7_0_3 rb5 awakey_fuse
XF_7_1_0 ht_7_1 fb_7_1_0 rb5 awakey_fuse
XF_7_1_1 ht_7_1 fb_7_1_1 rb5 awakey_fuse
XF_7_1_2 ht_7_1 fb_7_1_2 rb5 awakey_fuse
XF_7_1_3 ht_7_1 fb_7_1_3 rb3 awakey_fuse
XF_7_2_0 ht_7_2 fb_7_2_0 rb5 awakey_fuse
XF_7_2_1 ht_7_2 fb_7_2_1 rb5 awakey_fuse
XF_7_2_2 ht_7_2 fb_7_2_2 rb5 awakey_fuse
XF_7_2_3 ht_7_2 fb_7_2_3 rb5 awakey_fuse
XF_7_3_0 ht_7_3 fb_7_3_0 rb5 awakey_fuse
XF_7_3_1 ht_7_3 fb_7_3_1 rb5 awakey_fuse
XF_7_3_2 ht_7_3 fb_7_3_2 rb5 awakey_fuse
XF_7_3_3 ht_7_3 fb_7_3_3 rb3 awakey_fuse

* blow six fuses to their RB value before the run starts
.ic v(xf_7_0_3.s)=1 v(xf_7_1_2.s)=1 v(xf_7_1_3.s)=1 v(xf_7_2_3.s)=1 v(xf_7_3_2.s)=1 v(xf_7_3_3.s)=1

* start each latch on the value opposite to its first read, so that every judged read must flip it
.ic v(xsense0.q)=0 v(xsense0.qb)={vdd} v(xsense1.q)={vdd} v(xsense1.qb)=0
.ic v(xsense2.q)=0 v(xsense2.qb)={vdd} v(xsense3.q)={vdd} v(xsense3.qb)=0

.options bypass=1
* keep the truncation check tight: a self-timed latch decision must not fall inside one step
.options trtol=1
.tran 0.1n 41.6n 0 5n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save re done dout0 dout1 dout2 dout3
run
wrdata readpath.dat v(re) v(done) v(dout0) v(dout1) v(dout2) v(dout3)
.endc
.end
