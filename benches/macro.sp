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

* sequencer and bench tester, Verilated
.model tester d_cosim simulation="$ROOT/build/cosim/awakey_macro_tester.so" delay=100p
.model to_digital adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=10p fall_delay=10p
.model sign_bridge adc_bridge in_low=-0.1 in_high=0.1 rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p

* power-up noise, an estimate from .noise: ngspice's transient devices are silent, so a
* near-balanced cell would power up the same way every time and a retry could never blow it.
* Each simulated cell gets a current from QB into Q, a new Gaussian draw every 100 ns clock
* period, repeated from the run's seed (trrandom). Sigma 18.7 nA: the pair's 1.48 mV .noise
* estimate at tt (model bench) over the 79.2 mV that a DC 1 uA from QB into Q moves the flip
* point of the gate-series offset source (OFFSET_BIAS_UA=1 bash benches/offset/run.sh group,
* through signoff sim, at tt on the extracted group).
INOISE0 xarray.xg_7_0.x0_qb xarray.xg_7_0.x0_q dc 0 trrandom(2 100n 0 18.7n 0)
INOISE1 xarray.xg_7_0.x1_qb xarray.xg_7_0.x1_q dc 0 trrandom(2 100n 0 18.7n 0)
INOISE2 xarray.xg_7_0.x2_qb xarray.xg_7_0.x2_q dc 0 trrandom(2 100n 0 18.7n 0)
INOISE3 xarray.xg_7_0.x3_qb xarray.xg_7_0.x3_q dc 0 trrandom(2 100n 0 18.7n 0)
INOISE4 xarray.xg_7_1.x0_qb xarray.xg_7_1.x0_q dc 0 trrandom(2 100n 0 18.7n 0)
INOISE5 xarray.xg_7_1.x1_qb xarray.xg_7_1.x1_q dc 0 trrandom(2 100n 0 18.7n 0)
INOISE6 xarray.xg_7_1.x2_qb xarray.xg_7_1.x2_q dc 0 trrandom(2 100n 0 18.7n 0)
INOISE7 xarray.xg_7_1.x3_qb xarray.xg_7_1.x3_q dc 0 trrandom(2 100n 0 18.7n 0)
INOISE8 xarray.xg_7_2.x0_qb xarray.xg_7_2.x0_q dc 0 trrandom(2 100n 0 18.7n 0)
INOISE9 xarray.xg_7_2.x1_qb xarray.xg_7_2.x1_q dc 0 trrandom(2 100n 0 18.7n 0)
INOISE10 xarray.xg_7_2.x2_qb xarray.xg_7_2.x2_q dc 0 trrandom(2 100n 0 18.7n 0)
INOISE11 xarray.xg_7_2.x3_qb xarray.xg_7_2.x3_q dc 0 trrandom(2 100n 0 18.7n 0)
INOISE12 xarray.xg_7_3.x0_qb xarray.xg_7_3.x0_q dc 0 trrandom(2 100n 0 18.7n 0)
INOISE13 xarray.xg_7_3.x1_qb xarray.xg_7_3.x1_q dc 0 trrandom(2 100n 0 18.7n 0)
INOISE14 xarray.xg_7_3.x2_qb xarray.xg_7_3.x2_q dc 0 trrandom(2 100n 0 18.7n 0)
INOISE15 xarray.xg_7_3.x3_qb xarray.xg_7_3.x3_q dc 0 trrandom(2 100n 0 18.7n 0)
INOISE16 xarray.xc_0.qb xarray.xc_0.q dc 0 trrandom(2 100n 0 18.7n 0)
INOISE17 xarray.xc_1.qb xarray.xc_1.q dc 0 trrandom(2 100n 0 18.7n 0)
INOISE18 xarray.xc_2.qb xarray.xc_2.q dc 0 trrandom(2 100n 0 18.7n 0)
INOISE19 xarray.xc_3.qb xarray.xc_3.q dc 0 trrandom(2 100n 0 18.7n 0)
INOISE20 xarray.xc_4.qb xarray.xc_4.q dc 0 trrandom(2 100n 0 18.7n 0)
INOISE21 xarray.xc_5.qb xarray.xc_5.q dc 0 trrandom(2 100n 0 18.7n 0)
INOISE22 xarray.xc_6.qb xarray.xc_6.q dc 0 trrandom(2 100n 0 18.7n 0)

* state of each simulated cell, Q above QB, for the expected key; the header groups are their
* extracted layout, whose inner nets are named x0_q, and the column's cells their schematic
BSTATE0 state0 0 V=V(xarray.xg_7_0.x0_q)-V(xarray.xg_7_0.x0_qb)
BSTATE1 state1 0 V=V(xarray.xg_7_0.x1_q)-V(xarray.xg_7_0.x1_qb)
BSTATE2 state2 0 V=V(xarray.xg_7_0.x2_q)-V(xarray.xg_7_0.x2_qb)
BSTATE3 state3 0 V=V(xarray.xg_7_0.x3_q)-V(xarray.xg_7_0.x3_qb)
BSTATE4 state4 0 V=V(xarray.xg_7_1.x0_q)-V(xarray.xg_7_1.x0_qb)
BSTATE5 state5 0 V=V(xarray.xg_7_1.x1_q)-V(xarray.xg_7_1.x1_qb)
BSTATE6 state6 0 V=V(xarray.xg_7_1.x2_q)-V(xarray.xg_7_1.x2_qb)
BSTATE7 state7 0 V=V(xarray.xg_7_1.x3_q)-V(xarray.xg_7_1.x3_qb)
BSTATE8 state8 0 V=V(xarray.xg_7_2.x0_q)-V(xarray.xg_7_2.x0_qb)
BSTATE9 state9 0 V=V(xarray.xg_7_2.x1_q)-V(xarray.xg_7_2.x1_qb)
BSTATE10 state10 0 V=V(xarray.xg_7_2.x2_q)-V(xarray.xg_7_2.x2_qb)
BSTATE11 state11 0 V=V(xarray.xg_7_2.x3_q)-V(xarray.xg_7_2.x3_qb)
BSTATE12 state12 0 V=V(xarray.xg_7_3.x0_q)-V(xarray.xg_7_3.x0_qb)
BSTATE13 state13 0 V=V(xarray.xg_7_3.x1_q)-V(xarray.xg_7_3.x1_qb)
BSTATE14 state14 0 V=V(xarray.xg_7_3.x2_q)-V(xarray.xg_7_3.x2_qb)
BSTATE15 state15 0 V=V(xarray.xg_7_3.x3_q)-V(xarray.xg_7_3.x3_qb)
BSTATE16 state16 0 V=V(xarray.xc_0.q)-V(xarray.xc_0.qb)
BSTATE17 state17 0 V=V(xarray.xc_1.q)-V(xarray.xc_1.qb)
BSTATE18 state18 0 V=V(xarray.xc_2.q)-V(xarray.xc_2.qb)
BSTATE19 state19 0 V=V(xarray.xc_3.q)-V(xarray.xc_3.qb)
BSTATE20 state20 0 V=V(xarray.xc_4.q)-V(xarray.xc_4.qb)
BSTATE21 state21 0 V=V(xarray.xc_5.q)-V(xarray.xc_5.qb)
BSTATE22 state22 0 V=V(xarray.xc_6.q)-V(xarray.xc_6.qb)
ASTATE [state0 state1 state2 state3 state4 state5 state6 state7 state8 state9 state10 state11 state12 state13 state14 state15 state16 state17 state18 state19 state20 state21 state22]
+ [d_state0 d_state1 d_state2 d_state3 d_state4 d_state5 d_state6 d_state7 d_state8 d_state9 d_state10 d_state11 d_state12 d_state13 d_state14 d_state15 d_state16 d_state17 d_state18 d_state19 d_state20 d_state21 d_state22] sign_bridge
ABIN [done dout3 dout2 dout1 dout0] [d_done d_dout3 d_dout2 d_dout1 d_dout0] to_digital
ATEST [d_state22 d_state21 d_state20 d_state19 d_state18 d_state17 d_state16 d_state15 d_state14 d_state13 d_state12 d_state11 d_state10 d_state9 d_state8 d_state7 d_state6 d_state5 d_state4 d_state3 d_state2 d_state1 d_state0
+ d_done d_dout3 d_dout2 d_dout1 d_dout0 d_clk]
+ [d_finished d_phase d_prog15 d_prog14 d_prog13 d_prog12 d_prog11 d_prog10 d_prog9 d_prog8
+ d_prog7 d_prog6 d_prog5 d_prog4 d_prog3 d_prog2 d_prog1 d_prog0
+ d_puen d_pwsen d_pgm d_srd d_margin d_a4 d_a3 d_a2 d_a1 d_a0 d_re] tester
ABOUT [d_re d_a0 d_a1 d_a2 d_a3 d_a4 d_margin d_srd d_pgm d_pwsen d_puen
+ d_prog0 d_prog1 d_prog2 d_prog3 d_prog4 d_prog5 d_prog6 d_prog7
+ d_prog8 d_prog9 d_prog10 d_prog11 d_prog12 d_prog13 d_prog14 d_prog15 d_phase d_finished]
+ [l_re l_a0 l_a1 l_a2 l_a3 l_a4 l_margin l_srd l_pgm l_pwsen l_puen
+ l_prog0 l_prog1 l_prog2 l_prog3 l_prog4 l_prog5 l_prog6 l_prog7
+ l_prog8 l_prog9 l_prog10 l_prog11 l_prog12 l_prog13 l_prog14 l_prog15 phase finished] to_analog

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

* restart the time step as the timer's last stage rises and as SAE rises
* At trtol 7 alone a latch could decide inside one 130 to 250 ps step and read a 5 kohm
* fuse as intact in a margin read. Each bridge output change is a breakpoint, so the
* decision is taken in 11 or more steps of at most 160 ps. The probes load no node.
* A toggle flip-flop on each probe passes its rising edges only: restarts as the timer
* and SAE fall back, with no decision to resolve, cost 7% of the time points.
.model early_probe adc_bridge in_low={vdd/3} in_high={vdd/3} rise_delay=1p fall_delay=1p
.model sae_probe adc_bridge in_low={vdd/6} in_high={vdd/6} rise_delay=1p fall_delay=1p
.model rising_only d_tff clk_delay=1p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p
.model one d_pullup load=1p
.model step_dac dac_bridge out_low=0 out_high=1 t_rise=10p t_fall=10p
APROBE1 [xarray.xtimer.chain4] [d_early] early_probe
APROBE2 [xarray.sae] [d_sense] sae_probe
AONE d_one one
ATOGGLE1 d_one d_early null null t_early nt_early rising_only
ATOGGLE2 d_one d_sense null null t_sense nt_sense rising_only
ASTEP [t_early t_sense] [step_early step_sense] step_dac
RSTEP1 step_early 0 1e6
RSTEP2 step_sense 0 1e6

* hold the time step near 50 ps for 7 ns after each PWSEN rise, while the row's pairs decide
.include $ROOT/benches/include/step_governor.sp

* blown value: 5 kohm, then 1 Mohm for the second read-back
BRB rb 0 V=5+995*V(phase)/{vdd}

* long enough for eight program attempts on every row; the run stops once the tester finishes
.param tstop=600u
* KLU with the default pivot threshold keeps stale pivots and takes twice the Newton
* iterations here; at 0.1 it takes as many as Sparse at under half the cost.
.options bypass=1 klu pivrel=0.1
.tran 1n {tstop} 0 20n
.control
set num_threads=1

* XSPICE sets trtol to 1 once A devices are in the deck, which doubles the cost; 7 is
* ngspice's own default. The step restarts below keep the latch decisions resolved.
set xtrtol=7
save re done dout0 dout1 dout2 dout3 finished phase pwsen pgm srd margin
stop when v(finished) > 0.8
run
rusage totcputime traniter trantime tranpoints accept rejected
set wr_singlescale
set wr_vecnames
wrdata macro.dat re done dout0 dout1 dout2 dout3 finished phase pwsen pgm srd margin
.endc
.end
