quad_div2 and two lo_buf driven like the tank at both lock frequencies

.param frequency=10.5e9
.param amplitude=0.25
.param source_resistance=50
.param ramp=1n

* TANK DRIVE
* The amplitude ramps up over ten cycles. A sine switched on at full amplitude
* leaves a differential offset on the coupling caps that decays over several
* nanoseconds and reads as 0.2 degrees of I/Q error.
Btank_p tank_p 0 V = {vdd} + {amplitude} * min(time / {ramp}, 1) * sin(2 * pi * {frequency} * time)
Btank_n tank_n 0 V = {vdd} - {amplitude} * min(time / {ramp}, 1) * sin(2 * pi * {frequency} * time)
Rtank_p tank_p ckp {source_resistance}
Rtank_n tank_n ckn {source_resistance}

* SUPPLIES AND BIAS
Vdd_quad vdd_quad 0 {vdd}
Vdd_i vdd_i 0 {vdd}
Vdd_q vdd_q 0 {vdd}
Ibias_quad vdd_quad ibias_quad 50u
Ibias_i vdd_i ibias_i 50u
Ibias_q vdd_q ibias_q 50u

* DIVIDER AND BUFFERS
Xquad ckp ckn ip in qp qn ibias_quad vdd_quad 0 quad_div2
Xbuffer_i ip in i_p i_n ibias_i vdd_i 0 lo_buf
Xbuffer_q qp qn q_p q_n ibias_q vdd_q 0 lo_buf

* MIXER LOAD
Cmixer_ip i_p 0 100f
Cmixer_in i_n 0 100f
Cmixer_qp q_p 0 100f
Cmixer_qn q_n 0 100f

* START KICK
* A symmetric divider can sit balanced at its operating point, so a short pulse
* on ip picks the starting state.
Ikick 0 ip pulse(0 200u 20p 10p 10p 50p 1)

.options method=trap
.control
set num_threads=1
save i_p i_n q_p q_n i(Vdd_quad) i(Vdd_i) i(Vdd_q)
tran 1.8p 4n 2n
wrdata quad_10p50.dat v(i_p)-v(i_n) v(q_p)-v(q_n)
let supply_quad = -i(Vdd_quad)
let supply_i = -i(Vdd_i)
let supply_q = -i(Vdd_q)
wrdata supply_10p50.dat supply_quad supply_i supply_q
alterparam frequency=10.85e9
reset
tran 1.8p 4n 2n
wrdata quad_10p85.dat v(i_p)-v(i_n) v(q_p)-v(q_n)
.endc
.end
