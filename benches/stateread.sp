Awakey state read of mixed groups on the timing chain
.include $ROOT/cells/awakey_group.spice
.include $ROOT/benches/include/pins.sp
.include $ROOT/benches/include/fuse.sp
.include $ROOT/benches/include/critical_row.sp

* supply the core and the pin buffers
Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
Vvssp vssp 0 0
Vrb rb 0 5

* power row 7 with its pull-ups on, as in enrollment
* Word p is read every 100 ns: address and IN_LOW of column p of every group, then RE for 20 ns.
Vre re_in 0 PULSE(0 {vdd} 30n 0.2n 0.2n 19.8n 100n)
Va0 a0_in 0 PWL(0 0 105n 0 105.2n {vdd} 205n {vdd} 205.2n 0 305n 0 305.2n {vdd})
Va1 a1_in 0 PWL(0 0 205n 0 205.2n {vdd})
Vword0 word0_in 0 PWL(0 0 5n 0 5.2n {vdd} 60n {vdd} 60.2n 0)
Vword1 word1_in 0 PWL(0 0 105n 0 105.2n {vdd} 160n {vdd} 160.2n 0)
Vword2 word2_in 0 PWL(0 0 205n 0 205.2n {vdd} 260n {vdd} 260.2n 0)
Vword3 word3_in 0 PWL(0 0 305n 0 305.2n {vdd} 360n {vdd} 360.2n 0)
Vhigh high 0 {vdd}
Vlow low 0 0

* buffer the pins on the logic supply
XPINS vddl 0 re_in a0_in a1_in high high high low high low high high
+ word0_in word1_in word2_in word3_in word0_in word1_in word2_in word3_in
+ word0_in word1_in word2_in word3_in word0_in word1_in word2_in word3_in
+ re a0 a1 a2 a3 a4 margin srd pgm pwsen puen
+ prog0 prog1 prog2 prog3 prog4 prog5 prog6 prog7 prog8 prog9 prog10 prog11 prog12 prog13 prog14 prog15
+ awakey_pin_buffers

* attach intact fuses
XF_7_0_0 ht_7_0 fb_7_0_0 rb awakey_fuse
XF_7_0_1 ht_7_0 fb_7_0_1 rb awakey_fuse
XF_7_0_2 ht_7_0 fb_7_0_2 rb awakey_fuse
XF_7_0_3 ht_7_0 fb_7_0_3 rb awakey_fuse
XF_7_1_0 ht_7_1 fb_7_1_0 rb awakey_fuse
XF_7_1_1 ht_7_1 fb_7_1_1 rb awakey_fuse
XF_7_1_2 ht_7_1 fb_7_1_2 rb awakey_fuse
XF_7_1_3 ht_7_1 fb_7_1_3 rb awakey_fuse
XF_7_2_0 ht_7_2 fb_7_2_0 rb awakey_fuse
XF_7_2_1 ht_7_2 fb_7_2_1 rb awakey_fuse
XF_7_2_2 ht_7_2 fb_7_2_2 rb awakey_fuse
XF_7_2_3 ht_7_2 fb_7_2_3 rb awakey_fuse
XF_7_3_0 ht_7_3 fb_7_3_0 rb awakey_fuse
XF_7_3_1 ht_7_3 fb_7_3_1 rb awakey_fuse
XF_7_3_2 ht_7_3 fb_7_3_2 rb awakey_fuse
XF_7_3_3 ht_7_3 fb_7_3_3 rb awakey_fuse

* power the groups up to 0 1 1 1, 1 0 1 1, 0 1 0 1 and 0 0 0 1
.ic v(xg_7_0.x0.q)=0 v(xg_7_0.x0.qb)={vdd} v(xg_7_0.x1.q)={vdd} v(xg_7_0.x1.qb)=0
.ic v(xg_7_0.x2.q)={vdd} v(xg_7_0.x2.qb)=0 v(xg_7_0.x3.q)={vdd} v(xg_7_0.x3.qb)=0
.ic v(xg_7_1.x0.q)={vdd} v(xg_7_1.x0.qb)=0 v(xg_7_1.x1.q)=0 v(xg_7_1.x1.qb)={vdd}
.ic v(xg_7_1.x2.q)={vdd} v(xg_7_1.x2.qb)=0 v(xg_7_1.x3.q)={vdd} v(xg_7_1.x3.qb)=0
.ic v(xg_7_2.x0.q)=0 v(xg_7_2.x0.qb)={vdd} v(xg_7_2.x1.q)={vdd} v(xg_7_2.x1.qb)=0
.ic v(xg_7_2.x2.q)=0 v(xg_7_2.x2.qb)={vdd} v(xg_7_2.x3.q)={vdd} v(xg_7_2.x3.qb)=0
.ic v(xg_7_3.x0.q)=0 v(xg_7_3.x0.qb)={vdd} v(xg_7_3.x1.q)=0 v(xg_7_3.x1.qb)={vdd}
.ic v(xg_7_3.x2.q)=0 v(xg_7_3.x2.qb)={vdd} v(xg_7_3.x3.q)={vdd} v(xg_7_3.x3.qb)=0

* start each latch on the value opposite to word 0
.ic v(xsense0.q)={vdd} v(xsense0.qb)=0 v(xsense1.q)=0 v(xsense1.qb)={vdd}
.ic v(xsense2.q)={vdd} v(xsense2.qb)=0 v(xsense3.q)={vdd} v(xsense3.qb)=0

.options bypass=1
* keep the truncation check tight: a self-timed latch decision must not fall inside one step
.options trtol=1
.tran 0.1n 351n 0 5n
.control
set num_threads=1
save vdd re sae vref dout0 dout1 dout2 dout3 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
run

* set the decision levels and the expected states, word by word and group by group
let half = v(vdd)[0]/2
let high = 0.9*v(vdd)[0]
let low = 0.1*v(vdd)[0]
set lines = ( bl0 bl4 bl8 bl12 bl1 bl5 bl9 bl13 bl2 bl6 bl10 bl14 bl3 bl7 bl11 bl15 )
set outputs = ( dout0 dout1 dout2 dout3 )
compose expected values 0 1 0 0 1 0 1 0 1 1 0 0 1 1 1 1

* count the words with any bit wrong or undecided as RE falls
* The margin is each bitline against VREF as SAE rises, signed so that it is positive on the expected side.
let errors = 0
let word = 0
let case = 0
while word lt 4
  let read = word + 1
  let t_re = -1
  let t_end = -1
  let t_sae = -1
  meas tran t_re when v(re)=$&half rise=$&read
  meas tran t_end when v(re)=$&half fall=$&read
  meas tran t_sae when v(sae)=$&half rise=1 from=$&t_re to=$&t_end
  let sae_ns = 1e9*(t_sae - t_re)
  echo "sae_ns = $&sae_ns"
  meas tran ref find v(vref) at=$&t_sae
  let word_wrong = 0
  let margin_min = 1e3
  let group = 1
  while group le 4
    let index = case + 1
    meas tran level find v($lines[$&index]) at=$&t_sae
    meas tran out find v($outputs[$&group]) at=$&t_end
    let right = expected[case]
    let margin = 1000*(level - ref)*(2*right - 1)
    if margin lt margin_min
      let margin_min = margin
    end
    if (out gt high) ne right
      let word_wrong = 1
      echo "wrong bit: word $&word group $&group at $&out V"
    end
    if (out lt high) & (out gt low)
      let word_wrong = 1
      echo "undecided bit: word $&word group $&group at $&out V"
    end
    let case = case + 1
    let group = group + 1
  end
  echo "state_margin_mv = $&margin_min"
  let errors = errors + word_wrong
  let word = word + 1
end
echo "state_errors = $&errors"
rusage all
.endc
.end
