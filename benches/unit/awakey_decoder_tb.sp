Awakey row decoder testbench

* supply
VDD vdd 0 {vdd}
VSS vss 0 0

* address row 0, then row 5 at 12 ns
VA2 a2s 0 PWL(0 0 12n 0 12.15n {vdd})
VA3 a3s 0 0
VA4 a4s 0 PWL(0 0 12n 0 12.15n {vdd})
RA2 a2s a2 500
RA3 a3s a3 500
RA4 a4s a4 500

* word line enable, one pulse a row
VWLEN wlens 0 PWL(0 0 2n 0 2.15n {vdd} 8n {vdd} 8.15n 0 16n 0 16.15n {vdd} 22n {vdd} 22.15n 0)
RWLEN wlens wlen 200

* power-up of row 5
VPWSEN pwsens 0 PWL(0 0 25n 0 25.2n {vdd} 40n {vdd} 40.2n 0)
RPWSEN pwsens pwsen 500

X1 vdd vss a2 a3 a4 wlen pwsen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7
+ pwsb0 pwsb1 pwsb2 pwsb3 pwsb4 pwsb5 pwsb6 pwsb7
+ rsel0 rsel1 rsel2 rsel3 rsel4 rsel5 rsel6 rsel7 awakey_decoder

* word line loads, 16 read gates and wire each
CWL0 wl0 0 0.5p
CWL1 wl1 0 0.5p
CWL2 wl2 0 0.5p
CWL3 wl3 0 0.5p
CWL4 wl4 0 0.5p
CWL5 wl5 0 0.5p
CWL6 wl6 0 0.5p
CWL7 wl7 0 0.5p

* power gate loads, 16 cells and wire each
CPWSB0 pwsb0 0 0.15p
CPWSB1 pwsb1 0 0.15p
CPWSB2 pwsb2 0 0.15p
CPWSB3 pwsb3 0 0.15p
CPWSB4 pwsb4 0 0.15p
CPWSB5 pwsb5 0 0.15p
CPWSB6 pwsb6 0 0.15p
CPWSB7 pwsb7 0 0.15p

* row select loads, four header drivers and wire each
CRSEL0 rsel0 0 40f
CRSEL1 rsel1 0 40f
CRSEL2 rsel2 0 40f
CRSEL3 rsel3 0 40f
CRSEL4 rsel4 0 40f
CRSEL5 rsel5 0 40f
CRSEL6 rsel6 0 40f
CRSEL7 rsel7 0 40f

.tran 5p 50n
.control
set num_threads=1
save vdd a2 wlen pwsen wl0 wl1 wl5 wl7 pwsb0 pwsb5 rsel0 rsel5 vdd#branch
echo "running the decoder transient"
run
meas tran vs find v(vdd) at=1n
let v10 = 0.1*vs
let v50 = 0.5*vs
let v90 = 0.9*vs

* word line of row 0, up and down
meas tran t_wl_rise trig v(wlen) val=$&v50 rise=1 targ v(wl0) val=$&v90 rise=1
meas tran t_wl_fall trig v(wlen) val=$&v50 fall=1 targ v(wl0) val=$&v10 fall=1
let wl_rise_ns = t_wl_rise*1e9
let wl_fall_ns = t_wl_fall*1e9
echo "wl_rise_ns = $&wl_rise_ns"
echo "wl_fall_ns = $&wl_fall_ns"

* address change to row 5, then its word line
meas tran t_rsel trig v(a2) val=$&v50 rise=1 targ v(rsel5) val=$&v90 rise=1
meas tran t_rsel_off trig v(a2) val=$&v50 rise=1 targ v(rsel0) val=$&v10 fall=1
meas tran t_wl5 trig v(wlen) val=$&v50 rise=2 targ v(wl5) val=$&v90 rise=1
let rsel_ns = t_rsel*1e9
let rsel_off_ns = t_rsel_off*1e9
let wl5_rise_ns = t_wl5*1e9
echo "rsel_ns = $&rsel_ns"
echo "rsel_off_ns = $&rsel_off_ns"
echo "wl5_rise_ns = $&wl5_rise_ns"

* unselected word lines stay low
meas tran wl0_late max v(wl0) from=12n to=50n
meas tran wl1_max max v(wl1) from=0 to=50n
meas tran wl7_max max v(wl7) from=0 to=50n
meas tran wl5_early max v(wl5) from=0 to=12n
let wl_unsel_mv = 1000*max(max(wl0_late, wl1_max), max(wl7_max, wl5_early))
echo "wl_unsel_mv = $&wl_unsel_mv"

* power gate of row 5, down and up
meas tran t_pw_fall trig v(pwsen) val=$&v50 rise=1 targ v(pwsb5) val=$&v10 fall=1
meas tran t_pw_rise trig v(pwsen) val=$&v50 fall=1 targ v(pwsb5) val=$&v90 rise=1
let pwsb_fall_ns = t_pw_fall*1e9
let pwsb_rise_ns = t_pw_rise*1e9
echo "pwsb_fall_ns = $&pwsb_fall_ns"
echo "pwsb_rise_ns = $&pwsb_rise_ns"

* monotonic edges: once moving, no step back
let slope = deriv(v(pwsb5))
meas tran t_fall_start when v(pwsb5)=$&v90 fall=1
meas tran t_rise_start when v(pwsb5)=$&v10 rise=1
meas tran up_in_fall max slope from=$&t_fall_start to=39n
meas tran down_in_rise min slope from=$&t_rise_start to=50n
let pwsb_fall_backslope = up_in_fall*1e-9
let pwsb_rise_backslope = -down_in_rise*1e-9
echo "pwsb_fall_backslope_v_per_ns = $&pwsb_fall_backslope"
echo "pwsb_rise_backslope_v_per_ns = $&pwsb_rise_backslope"

* input feedthrough before each edge
meas tran pw_high max v(pwsb5) from=25n to=39n
meas tran pw_low min v(pwsb5) from=40n to=50n
let pwsb_kick_mv = 1000*max(pw_high - vs, -pw_low)
echo "pwsb_kick_mv = $&pwsb_kick_mv"

* unselected row stays unpowered
meas tran pwsb0_min min v(pwsb0) from=20n to=50n
let pwsb_unsel_droop_mv = 1000*(vs - pwsb0_min)
echo "pwsb_unsel_droop_mv = $&pwsb_unsel_droop_mv"

* supply charge of one word line pulse, as a magnitude
meas tran q_wl integ i(VDD) from=1n to=12n
let wl_pulse_charge_pc = abs(q_wl)*1e12
echo "wl_pulse_charge_pc = $&wl_pulse_charge_pc"
.endc
.end
