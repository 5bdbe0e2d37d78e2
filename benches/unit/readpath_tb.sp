* Awakey read path testbench

.param tread=15n tsae=8n

VDD vdd 0 {vdd}

* drive four reads, firing the latches 8 ns in as the slow-corner budget allows
VWL wl 0 pulse(0 {vdd} 0.5n 0.3n 0.3n 9.2n {tread})
VHDRB hdrb 0 pulse({vdd} 0 1n 0.3n 0.3n 8.7n {tread})
VBLPRE blpre 0 pulse({vdd} 0 0.5n 0.2n 0.2n 9.8n {tread})
VKEEPEN keepen 0 pulse(0 {vdd} 0.5n 0.2n 0.2n 9.8n {tread})
VSAE sae 0 pulse(0 {vdd} {tsae} 0.2n 0.2n 3n {tread})
VFIELD field 0 0
VMARGIN margin 0 {vdd}

* select columns 3, 0, 1 and 2 in turn, so that DOUT changes in reads 2 and 3
* P changes only while the bitlines are held low
VP0 p0 0 pwl(0 0 13n 0 13.2n {vdd} 28n {vdd} 28.2n 0)
VP1 p1 0 pwl(0 0 28n 0 28.2n {vdd} 43n {vdd} 43.2n 0)
VP2 p2 0 pwl(0 0 43n 0 43.2n {vdd} 58n {vdd} 58.2n 0)
VP3 p3 0 pwl(0 {vdd} 13n {vdd} 13.2n 0)

* share one reference
XREF vdd 0 vref awakey_reference

* read a header group with fuses of 20, 5k, 3k and 1meg ohm, field mode
XHDR_field ht_field hdrb vdd vdd sky130_fd_pr__pfet_01v8 w=700 l=0.15 nf=20 ad=101.5 as=116 pd=735 ps=770
CHT_field ht_field 0 12f $ wire estimate
RF0_field ht_field fb0_field 20
XRDA0_field fb0_field wl bl0_field 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9 ps=18
XRDB0_field fb0_field wl bl0_field 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9 ps=18
CFB0_field fb0_field 0 4f $ wire estimate
RF1_field ht_field fb1_field 5k
XRDA1_field fb1_field wl bl1_field 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9 ps=18
XRDB1_field fb1_field wl bl1_field 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9 ps=18
CFB1_field fb1_field 0 4f $ wire estimate
RF2_field ht_field fb2_field 3k
XRDA2_field fb2_field wl bl2_field 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9 ps=18
XRDB2_field fb2_field wl bl2_field 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9 ps=18
CFB2_field fb2_field 0 4f $ wire estimate
RF3_field ht_field fb3_field 1meg
XRDA3_field fb3_field wl bl3_field 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9 ps=18
XRDB3_field fb3_field wl bl3_field 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9 ps=18
CFB3_field fb3_field 0 4f $ wire estimate

* load the bitlines with seven other rows and wire, field mode
XLD0_field 0 0 bl0_field 0 sky130_fd_pr__nfet_01v8 w=112 l=0.15 nf=14 ad=16.24 as=32.48 pd=126 ps=252
CBL0_field bl0_field 0 40f $ wire estimate
XLD1_field 0 0 bl1_field 0 sky130_fd_pr__nfet_01v8 w=112 l=0.15 nf=14 ad=16.24 as=32.48 pd=126 ps=252
CBL1_field bl1_field 0 40f $ wire estimate
XLD2_field 0 0 bl2_field 0 sky130_fd_pr__nfet_01v8 w=112 l=0.15 nf=14 ad=16.24 as=32.48 pd=126 ps=252
CBL2_field bl2_field 0 40f $ wire estimate
XLD3_field 0 0 bl3_field 0 sky130_fd_pr__nfet_01v8 w=112 l=0.15 nf=14 ad=16.24 as=32.48 pd=126 ps=252
CBL3_field bl3_field 0 40f $ wire estimate
CIL0_field in_low0_field 0 60f $ wire and gate estimate
CIL1_field in_low1_field 0 60f $ wire and gate estimate
CIL2_field in_low2_field 0 60f $ wire and gate estimate
CIL3_field in_low3_field 0 60f $ wire and gate estimate

* sense through the column, field mode
XCOL_field vdd 0 bl0_field bl1_field bl2_field bl3_field p0 p1 p2 p3 blpre keepen field 0 0 0 0 in_low0_field in_low1_field in_low2_field in_low3_field sa_field awakey_column
XSA_field vdd 0 sa_field vref sae dout_field awakey_sense
CDOUT_field dout_field 0 50f $ pin estimate

* read a header group with fuses of 20, 5k, 3k and 1meg ohm, margin mode
XHDR_margin ht_margin hdrb vdd vdd sky130_fd_pr__pfet_01v8 w=700 l=0.15 nf=20 ad=101.5 as=116 pd=735 ps=770
CHT_margin ht_margin 0 12f $ wire estimate
RF0_margin ht_margin fb0_margin 20
XRDA0_margin fb0_margin wl bl0_margin 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9 ps=18
XRDB0_margin fb0_margin wl bl0_margin 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9 ps=18
CFB0_margin fb0_margin 0 4f $ wire estimate
RF1_margin ht_margin fb1_margin 5k
XRDA1_margin fb1_margin wl bl1_margin 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9 ps=18
XRDB1_margin fb1_margin wl bl1_margin 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9 ps=18
CFB1_margin fb1_margin 0 4f $ wire estimate
RF2_margin ht_margin fb2_margin 3k
XRDA2_margin fb2_margin wl bl2_margin 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9 ps=18
XRDB2_margin fb2_margin wl bl2_margin 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9 ps=18
CFB2_margin fb2_margin 0 4f $ wire estimate
RF3_margin ht_margin fb3_margin 1meg
XRDA3_margin fb3_margin wl bl3_margin 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9 ps=18
XRDB3_margin fb3_margin wl bl3_margin 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9 ps=18
CFB3_margin fb3_margin 0 4f $ wire estimate

* load the bitlines with seven other rows and wire, margin mode
XLD0_margin 0 0 bl0_margin 0 sky130_fd_pr__nfet_01v8 w=112 l=0.15 nf=14 ad=16.24 as=32.48 pd=126 ps=252
CBL0_margin bl0_margin 0 40f $ wire estimate
XLD1_margin 0 0 bl1_margin 0 sky130_fd_pr__nfet_01v8 w=112 l=0.15 nf=14 ad=16.24 as=32.48 pd=126 ps=252
CBL1_margin bl1_margin 0 40f $ wire estimate
XLD2_margin 0 0 bl2_margin 0 sky130_fd_pr__nfet_01v8 w=112 l=0.15 nf=14 ad=16.24 as=32.48 pd=126 ps=252
CBL2_margin bl2_margin 0 40f $ wire estimate
XLD3_margin 0 0 bl3_margin 0 sky130_fd_pr__nfet_01v8 w=112 l=0.15 nf=14 ad=16.24 as=32.48 pd=126 ps=252
CBL3_margin bl3_margin 0 40f $ wire estimate
CIL0_margin in_low0_margin 0 60f $ wire and gate estimate
CIL1_margin in_low1_margin 0 60f $ wire and gate estimate
CIL2_margin in_low2_margin 0 60f $ wire and gate estimate
CIL3_margin in_low3_margin 0 60f $ wire and gate estimate

* sense through the column, margin mode
XCOL_margin vdd 0 bl0_margin bl1_margin bl2_margin bl3_margin p0 p1 p2 p3 blpre keepen margin 0 0 0 0 in_low0_margin in_low1_margin in_low2_margin in_low3_margin sa_margin awakey_column
XSA_margin vdd 0 sa_margin vref sae dout_margin awakey_sense
CDOUT_margin dout_margin 0 50f $ pin estimate

.control
set num_threads=1
echo "running four reads in field and margin mode"
tran 10p 60n 0 25p
let half = v(vdd)[0]/2
meas tran vref_v find v(vref) at=7.9n

echo "checking read 1, fuse of 1meg ohm"
let tstart = 0n
let tsettle = 0n + 7.9n
let tend = 0n + 13n
meas tran tsae when v(sae)=$&half rise=1
meas tran thdr when v(hdrb)=$&half fall=1
meas tran vref_before find v(vref) at=$&tsettle
meas tran bl_field_1meg find v(bl3_field) at=$&tsettle
let bl_field_1meg_mv = 1000*(bl_field_1meg - vref_before)
echo "bl_field_1meg_mv = $&bl_field_1meg_mv"
meas tran final_field_1meg find v(dout_field) at=$&tend
let bit_field_1meg = final_field_1meg gt half
echo "bit_field_1meg = $&bit_field_1meg"
meas tran bl_margin_1meg find v(bl3_margin) at=$&tsettle
let bl_margin_1meg_mv = 1000*(bl_margin_1meg - vref_before)
echo "bl_margin_1meg_mv = $&bl_margin_1meg_mv"
meas tran final_margin_1meg find v(dout_margin) at=$&tend
let bit_margin_1meg = final_margin_1meg gt half
echo "bit_margin_1meg = $&bit_margin_1meg"

echo "checking read 2, fuse of 20 ohm"
let tstart = 15n
let tsettle = 15n + 7.9n
let tend = 15n + 13n
meas tran tsae when v(sae)=$&half rise=2
meas tran thdr when v(hdrb)=$&half fall=2
meas tran vref_before find v(vref) at=$&tsettle
meas tran bl_field_20 find v(bl0_field) at=$&tsettle
let bl_field_20_mv = 1000*(bl_field_20 - vref_before)
echo "bl_field_20_mv = $&bl_field_20_mv"
meas tran final_field_20 find v(dout_field) at=$&tend
let bit_field_20 = final_field_20 gt half
echo "bit_field_20 = $&bit_field_20"
meas tran tdout_field_20 when v(dout_field)=$&half rise=1 td=$&tstart
let sense_field_20_ns = 1e9*(tdout_field_20 - tsae)
echo "sense_field_20_ns = $&sense_field_20_ns"
let outside = (abs(v(bl0_field) - bl_field_20) gt 0.02) * (time gt thdr) * (time lt tsettle)
let settle_field_20_ns = 1e9*(vecmax(outside*time) - thdr)
echo "settle_field_20_ns = $&settle_field_20_ns"
meas tran bl_margin_20 find v(bl0_margin) at=$&tsettle
let bl_margin_20_mv = 1000*(bl_margin_20 - vref_before)
echo "bl_margin_20_mv = $&bl_margin_20_mv"
meas tran final_margin_20 find v(dout_margin) at=$&tend
let bit_margin_20 = final_margin_20 gt half
echo "bit_margin_20 = $&bit_margin_20"
meas tran tdout_margin_20 when v(dout_margin)=$&half rise=1 td=$&tstart
let sense_margin_20_ns = 1e9*(tdout_margin_20 - tsae)
echo "sense_margin_20_ns = $&sense_margin_20_ns"
let outside = (abs(v(bl0_margin) - bl_margin_20) gt 0.02) * (time gt thdr) * (time lt tsettle)
let settle_margin_20_ns = 1e9*(vecmax(outside*time) - thdr)
echo "settle_margin_20_ns = $&settle_margin_20_ns"
meas tran vref_high max v(vref) from=$&tsettle to=$&tend
meas tran vref_low min v(vref) from=$&tsettle to=$&tend
let vref_kick_mv = 1000*max(vref_high - vref_before, vref_before - vref_low)
echo "vref_kick_mv = $&vref_kick_mv"

echo "checking read 3, fuse of 5k ohm"
let tstart = 30n
let tsettle = 30n + 7.9n
let tend = 30n + 13n
meas tran tsae when v(sae)=$&half rise=3
meas tran thdr when v(hdrb)=$&half fall=3
meas tran vref_before find v(vref) at=$&tsettle
meas tran bl_field_5k find v(bl1_field) at=$&tsettle
let bl_field_5k_mv = 1000*(bl_field_5k - vref_before)
echo "bl_field_5k_mv = $&bl_field_5k_mv"
meas tran final_field_5k find v(dout_field) at=$&tend
let bit_field_5k = final_field_5k gt half
echo "bit_field_5k = $&bit_field_5k"
meas tran tdout_field_5k when v(dout_field)=$&half fall=1 td=$&tstart
let sense_field_5k_ns = 1e9*(tdout_field_5k - tsae)
echo "sense_field_5k_ns = $&sense_field_5k_ns"
let outside = (abs(v(bl1_field) - bl_field_5k) gt 0.02) * (time gt thdr) * (time lt tsettle)
let settle_field_5k_ns = 1e9*(vecmax(outside*time) - thdr)
echo "settle_field_5k_ns = $&settle_field_5k_ns"
meas tran bl_margin_5k find v(bl1_margin) at=$&tsettle
let bl_margin_5k_mv = 1000*(bl_margin_5k - vref_before)
echo "bl_margin_5k_mv = $&bl_margin_5k_mv"
meas tran final_margin_5k find v(dout_margin) at=$&tend
let bit_margin_5k = final_margin_5k gt half
echo "bit_margin_5k = $&bit_margin_5k"
meas tran tdout_margin_5k when v(dout_margin)=$&half fall=1 td=$&tstart
let sense_margin_5k_ns = 1e9*(tdout_margin_5k - tsae)
echo "sense_margin_5k_ns = $&sense_margin_5k_ns"
let outside = (abs(v(bl1_margin) - bl_margin_5k) gt 0.02) * (time gt thdr) * (time lt tsettle)
let settle_margin_5k_ns = 1e9*(vecmax(outside*time) - thdr)
echo "settle_margin_5k_ns = $&settle_margin_5k_ns"
meas tran tdone when v(wl)=$&half fall=3
meas tran tpre when v(bl0_field)=0.02 fall=last to=$&tend
let predischarge_ns = 1e9*(tpre - tdone)
echo "predischarge_ns = $&predischarge_ns"

echo "checking read 4, fuse of 3k ohm"
let tstart = 45n
let tsettle = 45n + 7.9n
let tend = 45n + 13n
meas tran tsae when v(sae)=$&half rise=4
meas tran thdr when v(hdrb)=$&half fall=4
meas tran vref_before find v(vref) at=$&tsettle
meas tran bl_field_3k find v(bl2_field) at=$&tsettle
let bl_field_3k_mv = 1000*(bl_field_3k - vref_before)
echo "bl_field_3k_mv = $&bl_field_3k_mv"
meas tran final_field_3k find v(dout_field) at=$&tend
let bit_field_3k = final_field_3k gt half
echo "bit_field_3k = $&bit_field_3k"
meas tran bl_margin_3k find v(bl2_margin) at=$&tsettle
let bl_margin_3k_mv = 1000*(bl_margin_3k - vref_before)
echo "bl_margin_3k_mv = $&bl_margin_3k_mv"
meas tran final_margin_3k find v(dout_margin) at=$&tend
let bit_margin_3k = final_margin_3k gt half
echo "bit_margin_3k = $&bit_margin_3k"
meas tran tdout_margin_3k when v(dout_margin)=$&half rise=1 td=$&tstart
let sense_margin_3k_ns = 1e9*(tdout_margin_3k - tsae)
echo "sense_margin_3k_ns = $&sense_margin_3k_ns"
echo "vref_v = $&vref_v"

* search the trip resistance of column 3 in read 1
* The bounds are kept in variables because each run starts a new plot.
echo "searching the fuse resistance at which each mode trips"
set field_low = 200
set field_high = 50000
set margin_low = 200
set margin_high = 50000
set failed = 0
repeat 10
  let middle = sqrt($field_low*$field_high)
  set field_middle = "$&middle"
  alter rf3_field = $field_middle
  let middle = sqrt($margin_low*$margin_high)
  set margin_middle = "$&middle"
  alter rf3_margin = $margin_middle
  tran 10p 11.5n 0 25p
  let probe_field = -1
  meas tran probe_field find v(dout_field) at=11.4n
  if probe_field < -0.5
    set failed = 1
  else
    if probe_field > 0.8*v(vdd)[0]
      set field_low = "$field_middle"
    else
      if probe_field < 0.2*v(vdd)[0]
        set field_high = "$field_middle"
      else
        * an undecided latch ends the search, but not in its first steps
        let ratio = $field_high/$field_low
        if ratio > 1.5
          set failed = 1
        end
        set field_low = "$field_middle"
        set field_high = "$field_middle"
      end
    end
  end
  let probe_margin = -1
  meas tran probe_margin find v(dout_margin) at=11.4n
  if probe_margin < -0.5
    set failed = 1
  else
    if probe_margin > 0.8*v(vdd)[0]
      set margin_low = "$margin_middle"
    else
      if probe_margin < 0.2*v(vdd)[0]
        set margin_high = "$margin_middle"
      else
        let ratio = $margin_high/$margin_low
        if ratio > 1.5
          set failed = 1
        end
        set margin_low = "$margin_middle"
        set margin_high = "$margin_middle"
      end
    end
  end
end
if $field_high > 49000
  set failed = 1
end
if $field_low < 205
  set failed = 1
end
if $margin_high > 49000
  set failed = 1
end
if $margin_low < 205
  set failed = 1
end
if $failed = 0
meas tran trip_bl_field find v(bl3_field) at=7.9n
meas tran trip_ref_field find v(vref) at=7.9n
let trip_field_kohm = sqrt($field_low*$field_high)/1000
let trip_field_mv = 1000*(trip_bl_field - trip_ref_field)
echo "trip_field_kohm = $&trip_field_kohm"
echo "trip_field_mv = $&trip_field_mv"
meas tran trip_bl_margin find v(bl3_margin) at=7.9n
meas tran trip_ref_margin find v(vref) at=7.9n
let trip_margin_kohm = sqrt($margin_low*$margin_high)/1000
let trip_margin_mv = 1000*(trip_bl_margin - trip_ref_margin)
echo "trip_margin_kohm = $&trip_margin_kohm"
echo "trip_margin_mv = $&trip_margin_mv"
else
  echo "error: a search step gave no clean decision or the trip lies outside 0.2 to 50 kohm, so no trip is printed"
end
.endc

.end
