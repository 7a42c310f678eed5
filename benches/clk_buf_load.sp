Clock buffer load, 16 kit flip-flop clock pins and 20 fF of wire

.param fclk=4.8e9 tedge=20p rramp=10 rbuf=1e9
Vdd vdd 0 {vdd}

* load charged from a stiff ramp first, then driven by clk_buf
* The two resistors only pick the driver, so the load is built once.
Vramp ramp 0 PULSE(0 {vdd} 50p {tedge} {tedge} {0.5/fclk-tedge} {1/fclk})
Rramp ramp ck {rramp}
Vsrc src 0 PULSE(0 {vdd} 50p {tedge} {tedge} {0.5/fclk-tedge} {1/fclk})
Rsrc src srcr 100
Xdrive 0 vdd srcr bin INVx2_ASAP7_75t_R
Vbuf vddbuf 0 {vdd}
Xbuf bin bout vddbuf 0 clk_buf
Rbuf bout ck {rbuf}

* load: wire and 16 clock pins, half the flops holding 0 and half 1
Cwire ck 0 {20f*cscale}
Xload0 0 vdd ck vdd q0 DFFHQNx1_ASAP7_75t_R
Xload1 0 vdd ck vdd q1 DFFHQNx1_ASAP7_75t_R
Xload2 0 vdd ck vdd q2 DFFHQNx1_ASAP7_75t_R
Xload3 0 vdd ck vdd q3 DFFHQNx1_ASAP7_75t_R
Xload4 0 vdd ck vdd q4 DFFHQNx1_ASAP7_75t_R
Xload5 0 vdd ck vdd q5 DFFHQNx1_ASAP7_75t_R
Xload6 0 vdd ck vdd q6 DFFHQNx1_ASAP7_75t_R
Xload7 0 vdd ck vdd q7 DFFHQNx1_ASAP7_75t_R
Xload8 0 vdd ck 0 q8 DFFHQNx1_ASAP7_75t_R
Xload9 0 vdd ck 0 q9 DFFHQNx1_ASAP7_75t_R
Xload10 0 vdd ck 0 q10 DFFHQNx1_ASAP7_75t_R
Xload11 0 vdd ck 0 q11 DFFHQNx1_ASAP7_75t_R
Xload12 0 vdd ck 0 q12 DFFHQNx1_ASAP7_75t_R
Xload13 0 vdd ck 0 q13 DFFHQNx1_ASAP7_75t_R
Xload14 0 vdd ck 0 q14 DFFHQNx1_ASAP7_75t_R
Xload15 0 vdd ck 0 q15 DFFHQNx1_ASAP7_75t_R

.options method=trap rshunt=1e8
.tran 1p 0.9n

.control
run

* charge over the second rising and falling edges
meas tran qrise integ i(Vramp) from=258p to=358p
meas tran qfall integ i(Vramp) from=362p to=462p
let clk_load_ff = (abs(qrise)+abs(qfall))/2/v(vdd)[0]*1e15
print clk_load_ff

* buffer edges and power over the third cycle
alterparam rramp=1e9
alterparam rbuf=1
reset
run
let half = 0.5*v(vdd)[0]
let low = 0.2*v(vdd)[0]
let high = 0.8*v(vdd)[0]
meas tran tin when v(bin)=$&half rise=3
meas tran tout when v(ck)=$&half rise=3
meas tran trise1 when v(ck)=$&low rise=3
meas tran trise2 when v(ck)=$&high rise=3
meas tran tfall1 when v(ck)=$&high fall=1 td=$&tout
meas tran tfall2 when v(ck)=$&low fall=1 td=$&tout
meas tran tdown when v(ck)=$&half fall=1 td=$&tout
meas tran tnext when v(ck)=$&half rise=1 td=$&tdown
meas tran ibuf avg i(Vbuf) from=466p to=882p
let buf_delay_ps = (tout-tin)*1e12
let buf_rise_ps = (trise2-trise1)*1e12
let buf_fall_ps = (tfall2-tfall1)*1e12
let buf_duty_pct = (tdown-tout)/(tnext-tout)*100
let buf_power_uw = -ibuf*v(vdd)[0]*1e6
print buf_delay_ps buf_rise_ps buf_fall_ps buf_duty_pct buf_power_uw
.endc
.end
