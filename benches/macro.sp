Awakey macro enrollment and read-back
.include $ROOT/cells/awakey_group.spice
.include $ROOT/benches/include/array_critical.sp
.include $ROOT/benches/include/pins.sp
.include $ROOT/benches/include/fuse.sp
.include $ROOT/benches/include/macro_fuses.sp

* supplies
Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
Vvssp vssp 0 0

* tester clock, 10 MHz, as a digital source: an analog clock through a bridge gave the
* co-simulation a second edge whenever ngspice rejected a time step across it
Vcntl cntl 0 0
ACLK cntl d_clk clock
.model clock d_osc cntl_array=[-1 1] freq_array=[1e7 1e7] duty_cycle=0.5 init_phase=180 rise_delay=1p fall_delay=1p

* sequencer and bench tester in Icarus
.model tester d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/awakey_macro_tester.vvp"] delay=100p
.model to_digital adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p
ABIN [done dout3 dout2 dout1 dout0] [d_done d_dout3 d_dout2 d_dout1 d_dout0] to_digital
ATEST [d_done d_dout3 d_dout2 d_dout1 d_dout0 d_clk]
+ [d_prog15 d_prog14 d_prog13 d_prog12 d_prog11 d_prog10 d_prog9 d_prog8
+ d_prog7 d_prog6 d_prog5 d_prog4 d_prog3 d_prog2 d_prog1 d_prog0
+ d_puen d_pwsen d_pgm d_srd d_margin d_a4 d_a3 d_a2 d_a1 d_a0 d_re
+ d_biterr7 d_biterr6 d_biterr5 d_biterr4 d_biterr3 d_biterr2 d_biterr1 d_biterr0
+ d_finished d_phase d_skipped7 d_skipped6 d_skipped5 d_skipped4 d_skipped3 d_skipped2 d_skipped1 d_skipped0
+ d_errors7 d_errors6 d_errors5 d_errors4 d_errors3 d_errors2 d_errors1 d_errors0 d_enroll_done d_busy] tester
ABOUT [d_re d_a0 d_a1 d_a2 d_a3 d_a4 d_margin d_srd d_pgm d_pwsen d_puen
+ d_prog0 d_prog1 d_prog2 d_prog3 d_prog4 d_prog5 d_prog6 d_prog7
+ d_prog8 d_prog9 d_prog10 d_prog11 d_prog12 d_prog13 d_prog14 d_prog15]
+ [l_re l_a0 l_a1 l_a2 l_a3 l_a4 l_margin l_srd l_pgm l_pwsen l_puen
+ l_prog0 l_prog1 l_prog2 l_prog3 l_prog4 l_prog5 l_prog6 l_prog7
+ l_prog8 l_prog9 l_prog10 l_prog11 l_prog12 l_prog13 l_prog14 l_prog15] to_analog
ASTAT [d_biterr0 d_biterr1 d_biterr2 d_biterr3 d_biterr4 d_biterr5 d_biterr6 d_biterr7
+ d_errors0 d_errors1 d_errors2 d_errors3 d_errors4 d_errors5 d_errors6 d_errors7
+ d_skipped0 d_skipped1 d_skipped2 d_skipped3 d_skipped4 d_skipped5 d_skipped6 d_skipped7
+ d_finished d_phase d_busy]
+ [biterr0 biterr1 biterr2 biterr3 biterr4 biterr5 biterr6 biterr7
+ errors0 errors1 errors2 errors3 errors4 errors5 errors6 errors7
+ skipped0 skipped1 skipped2 skipped3 skipped4 skipped5 skipped6 skipped7
+ finished phase busy] to_analog

* pin buffers and the macro
XPINS vddl 0 l_re l_a0 l_a1 l_a2 l_a3 l_a4 l_margin l_srd l_pgm l_pwsen l_puen
+ l_prog0 l_prog1 l_prog2 l_prog3 l_prog4 l_prog5 l_prog6 l_prog7
+ l_prog8 l_prog9 l_prog10 l_prog11 l_prog12 l_prog13 l_prog14 l_prog15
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

* blown value: 5 kohm, then 1 Mohm for the second read-back
BRB rb 0 V=5+995*V(phase)/{vdd}

* long enough for eight program attempts on every row; the run stops once the tester finishes
.param tstop=600u
.options bypass=1
* keep the truncation check tight: a self-timed latch decision must not fall inside one step
.options trtol=1
.tran 1n {tstop} 0 20n
.control
set num_threads=1
save re done dout0 dout1 dout2 dout3 finished phase busy pwsen pgm
+ biterr0 biterr1 biterr2 biterr3 biterr4 biterr5 biterr6 biterr7
+ errors0 errors1 errors2 errors3 errors4 errors5 errors6 errors7
+ skipped0 skipped1 skipped2 skipped3 skipped4 skipped5 skipped6 skipped7
stop when v(finished) > 0.8
run
rusage totcputime
set wr_singlescale
set wr_vecnames
wrdata macro.dat re done dout0 dout1 dout2 dout3 finished phase busy pwsen pgm
+ biterr0 biterr1 biterr2 biterr3 biterr4 biterr5 biterr6 biterr7
+ errors0 errors1 errors2 errors3 errors4 errors5 errors6 errors7
+ skipped0 skipped1 skipped2 skipped3 skipped4 skipped5 skipped6 skipped7
.endc
.end
