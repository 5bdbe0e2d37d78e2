Awakey enrollment sequencer in d_cosim

* Sequencer compiled by Icarus
.model sequencer d_cosim simulation="ivlng" sim_args=["awakey_enroll_cosim.vvp"] delay=100p

* Bridges with explicit delays
.model to_digital adc_bridge in_low=0.6 in_high=1.2 rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high=1.8 out_undef=0.9 t_rise=100p t_fall=100p

* Tester, 10 MHz clock with the first rising edge at 50 ns
vclk clk 0 pulse(0 1.8 50n 100p 100p 49.9n 100n)
vrst rst_n 0 pwl(0 0 320n 0 320.1n 1.8)
venroll enroll 0 pwl(0 0 520n 0 520.1n 1.8 820n 1.8 820.1n 0)
vkey_re key_re 0 0
vkey_a key_a 0 0
vstatus status_select 0 0

* Array answers with every fuse intact and DONE held high
vdout dout 0 1.8
vdone done 0 1.8

* Input vector
ain [clk rst_n enroll key_re key_a key_a key_a key_a key_a dout dout dout dout done
+ status_select status_select status_select status_select]
+ [d_clk d_rst_n d_enroll d_key_re d_ka4 d_ka3 d_ka2 d_ka1 d_ka0 d_dout3 d_dout2 d_dout1 d_dout0 d_done
+ d_ss3 d_ss2 d_ss1 d_ss0] to_digital

adut [d_clk d_rst_n d_enroll d_key_re d_ka4 d_ka3 d_ka2 d_ka1 d_ka0 d_dout3 d_dout2 d_dout1 d_dout0 d_done
+ d_ss3 d_ss2 d_ss1 d_ss0]
+ [d_busy d_enroll_done d_errors_any d_skipped_any d_status d_re d_a4 d_a3 d_a2 d_a1 d_a0
+ d_margin d_srd d_pgm d_pwsen d_puen
+ d_prog15 d_prog14 d_prog13 d_prog12 d_prog11 d_prog10 d_prog9 d_prog8
+ d_prog7 d_prog6 d_prog5 d_prog4 d_prog3 d_prog2 d_prog1 d_prog0] sequencer

* Output vector
aout [d_busy d_enroll_done d_errors_any d_skipped_any d_re d_a4 d_a3 d_a2 d_a1 d_a0
+ d_margin d_srd d_pgm d_pwsen d_puen d_prog0 d_prog1 d_prog2 d_prog3]
+ [busy enroll_done errors_any skipped_any re a4 a3 a2 a1 a0
+ margin srd pgm pwsen puen prog0 prog1 prog2 prog3] to_analog

.control
set num_threads=1
tran 1n 11u 0 2n

* Reset and start
meas tran reset_pgm find v(pgm) at=300n
meas tran reset_puen find v(puen) at=300n
meas tran reset_busy find v(busy) at=300n
meas tran busy_rise when v(busy)=0.9 rise=1
meas tran re_first_rise when v(re)=0.9 rise=1
meas tran re_first_fall when v(re)=0.9 fall=1

* Guard reads and the first power-up
meas tran re_last_guard_rise when v(re)=0.9 rise=32
meas tran puen_rise when v(puen)=0.9 rise=1
meas tran pwsen_rise when v(pwsen)=0.9 rise=1
meas tran srd_rise when v(srd)=0.9 rise=1
meas tran prog0_rise when v(prog0)=0.9 rise=1
meas tran pgm_max max v(pgm)
meas tran skipped_max max v(skipped_any)
quit
.endc

.end
