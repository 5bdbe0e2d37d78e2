Awakey read supply current
.include $ROOT/cells/awakey_group.spice
.include $ROOT/benches/include/array_critical.sp
.include $ROOT/benches/include/pins.sp
.include $ROOT/benches/include/fuse.sp
.include $ROOT/benches/include/macro_fuses.sp

* macro supply apart from the logic supply of the pin buffers
Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
Vvssp vssp 0 0
Vrb rb 0 5

* reads at 10 MHz over the four words of the critical row, every fuse intact
Vre l_re 0 PULSE(0 {vdd} 20n 0.2n 0.2n 49.8n 100n)
Va0 l_a0 0 PULSE(0 {vdd} 100n 0.2n 0.2n 99.8n 200n)
Va1 l_a1 0 PULSE(0 {vdd} 200n 0.2n 0.2n 199.8n 400n)
Vrow l_row 0 {vdd}
Vlow l_low 0 0

XPINS vddl 0 l_re l_a0 l_a1 l_row l_row l_row l_low l_low l_low l_low l_low
+ l_low l_low l_low l_low l_low l_low l_low l_low l_low l_low l_low l_low l_low l_low l_low l_low
+ re a0 a1 a2 a3 a4 margin srd pgm pwsen puen
+ prog0 prog1 prog2 prog3 prog4 prog5 prog6 prog7 prog8 prog9 prog10 prog11 prog12 prog13 prog14 prog15
+ awakey_pin_buffers
XARRAY vdd 0 vssp re a0 a1 a2 a3 a4 margin srd pgm pwsen puen
+ prog0 prog1 prog2 prog3 prog4 prog5 prog6 prog7 prog8 prog9 prog10 prog11 prog12 prog13 prog14 prog15
+ dout0 dout1 dout2 dout3 done awakey_array_critical
CDOUT0 dout0 0 50f
CDOUT1 dout1 0 50f
CDOUT2 dout2 0 50f
CDOUT3 dout3 0 50f
CDONE done 0 50f

.options bypass=1
* keep the truncation check tight: a self-timed latch decision must not fall inside one step
.options trtol=1
.tran 0.1n 1.1u 0 5n
.control
set num_threads=1
save i(vdd) done dout0
run

* average over ten reads after the first
meas tran iavg avg i(vdd) from=100n to=1.1u
let idd = -1000*iavg
meas tran dones max v(done) from=100n to=1.1u
echo "idd_ma = $&idd"
echo "done_peak_v = $&dones"
.endc
.end
