Awakey read path on the timing chain
.include $ROOT/cells/awakey_group.spice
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
save vdd re wl7 sae vref dout0 dout1 dout2 dout3 bl2 bl6 bl10 bl14 bl3 bl7 bl11 bl15
run
wrdata readpath_wave.dat v(re) v(wl7) v(bl2) v(bl6) v(vref) v(sae) v(dout0) v(dout1)

* set the decision levels and name each case, read by read and group by group
let half = v(vdd)[0]/2
let high = 0.9*v(vdd)[0]
let low = 0.1*v(vdd)[0]
set lines = ( bl2 bl6 bl10 bl14 bl3 bl7 bl11 bl15 )
set cases = ( field_20 field_5k field_20 field_5k margin_5k margin_3k margin_5k margin_3k )
set outputs = ( dout0 dout1 dout2 dout3 )

* take each bitline against VREF as SAE rises, and each latched bit as RE falls
* An undecided DOUT prints 0.5, so that it fails a row that wants 0 as well as one that wants 1.
let read = 1
let case = 1
while read le 2
  let t_re = -1
  let t_end = -1
  let t_sae = -1
  meas tran t_re when v(re)=$&half rise=$&read
  meas tran t_end when v(re)=$&half fall=$&read
  meas tran t_sae when v(sae)=$&half rise=1 from=$&t_re to=$&t_end
  let sae_ns = 1e9*(t_sae - t_re)
  echo "sae_ns = $&sae_ns"
  meas tran ref find v(vref) at=$&t_sae
  let group = 1
  while group le 4
    meas tran level find v($lines[$&case]) at=$&t_sae
    meas tran out find v($outputs[$&group]) at=$&t_end
    let level_mv = 1000*(level - ref)
    let bit = 0.5
    if out gt high
      let bit = 1
    end
    if out lt low
      let bit = 0
    end
    echo "bl_$cases[$&case]_mv = $&level_mv"
    echo "bit_$cases[$&case] = $&bit"
    let case = case + 1
    let group = group + 1
  end
  let read = read + 1
end
echo "vref_v = $&ref"
rusage all
.endc
.end
