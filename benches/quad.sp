quad_div2 and two lo_buf on a tank at both lock frequencies

.param frequency=10.5e9
.param tuning=18.3u
.param drive=1m
.param ramp=1n

* TANK
* The coil and a cmim pair tuned to the lock frequency give the divider the tank's
* own impedance and edges. The drive is set in the control block for 150 mV a side,
* the least amplitude that the oscillator's trim leaves at any corner.
Vdd_tank vdd_tank 0 {vdd}
Xcoil tank_p tank_n vdd_tank 0 coil_pi
XCtune_p tank_p 0 cap_cmim w={tuning} l={tuning}    ; about 500 fF, resonant with the coil and the divider at 10.50 GHz
XCtune_n tank_n 0 cap_cmim w={tuning} l={tuning}

* CORE CURRENT
* The current ramps up over ten cycles. A drive switched on at full strength
* leaves an offset on the divider's coupling caps that decays over several
* nanoseconds and reads as 0.2 degrees of I/Q error.
Bcore tank_n tank_p I = {drive} * min(time / {ramp}, 1) * sin(2 * pi * {frequency} * time)

* SUPPLIES
Vdd_bias vdd_bias 0 {vdd}
Vddl_bias vddl_bias 0 {vddl}
Vdd_quad vdd_quad 0 {vdd}
Vdd_i vdd_i 0 {vdd}
Vdd_q vdd_q 0 {vdd}
Ven en_drive 0 {vddl}
Ren en_drive en 1k

* BIAS
Xbias en ibias_vco ibias_pd ibias_quad ibias_i ibias_q ibias_ps1 ibias_ps2 ibias_ps3 ibias_ps4
+ ibias_c2c ibias_cp ibias_vcm vbias vvar vmid vthr vdd_bias vddl_bias 0 bias

* DIVIDER AND BUFFERS
Xquad tank_p tank_n ip in qp qn ibias_quad vdd_quad 0 quad_div2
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
save tank_p tank_n i_p i_n q_p q_n ip in qp qn i(Vdd_quad) i(Vdd_i) i(Vdd_q)

* N = 30, 10.50 GHZ
* The divider's load on the tank falls as it starts to switch, so the swing is far
* from proportional to the drive. Two short runs set the drive by a secant step
* for 145 mV a side. The long run settles up to 5% above that, inside the drive check.
tran 1.8p 3n 2.5n
meas tran tank_peak max v(tank_p)
meas tran tank_trough min v(tank_p)
let first_swing = tank_peak - tank_trough
let second_drive = 1m * 0.29 / first_swing
set first_swing = "$&first_swing"
set second_drive = "$&second_drive"
alterparam drive = $&second_drive
reset
tran 1.8p 3n 2.5n
meas tran tank_peak max v(tank_p)
meas tran tank_trough min v(tank_p)
let second_swing = tank_peak - tank_trough
let scaled = $second_drive + (0.29 - second_swing) * ($second_drive - 1m) / (second_swing - $first_swing)
alterparam drive = $&scaled
reset
tran 1.8p 4n 2n
wrdata quad_10p50.dat v(i_p)-v(i_n) v(q_p)-v(q_n) v(tank_p) v(tank_n)
wrdata divider_10p50.dat v(ip)-v(in) v(qp)-v(qn)
let supply_quad = -i(Vdd_quad)
let supply_i = -i(Vdd_i)
let supply_q = -i(Vdd_q)
wrdata supply_10p50.dat supply_quad supply_i supply_q

* N = 31, 10.85 GHZ
alterparam frequency = 10.85e9
alterparam tuning = 17.57u
alterparam drive = 1m
reset
tran 1.8p 3n 2.5n
meas tran tank_peak max v(tank_p)
meas tran tank_trough min v(tank_p)
let first_swing = tank_peak - tank_trough
let second_drive = 1m * 0.29 / first_swing
set first_swing = "$&first_swing"
set second_drive = "$&second_drive"
alterparam drive = $&second_drive
reset
tran 1.8p 3n 2.5n
meas tran tank_peak max v(tank_p)
meas tran tank_trough min v(tank_p)
let second_swing = tank_peak - tank_trough
let scaled = $second_drive + (0.29 - second_swing) * ($second_drive - 1m) / (second_swing - $first_swing)
alterparam drive = $&scaled
reset
tran 1.8p 4n 2n
wrdata quad_10p85.dat v(i_p)-v(i_n) v(q_p)-v(q_n) v(tank_p) v(tank_n)
wrdata divider_10p85.dat v(ip)-v(in) v(qp)-v(qn)
.endc
.end
