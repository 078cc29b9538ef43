Quadrature divider alone at 10.85 GHz

.param frequency=10.85e9
.param drive=0.15
.param ramp=1n

* CLOCK
* Ideal sources at the tank's common mode, which is vdd through the coil's centre tap. The
* amplitude ramps over ten cycles, because a drive switched on at full strength leaves an
* offset on the coupling caps that decays over several nanoseconds.
Bckp ckp 0 V = {vdd} + {drive} * min(time / {ramp}, 1) * sin(2 * pi * {frequency} * time)
Bckn ckn 0 V = {vdd} - {drive} * min(time / {ramp}, 1) * sin(2 * pi * {frequency} * time)

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd ibias 50u

* DIVIDER
Xquad ckp ckn ip in qp qn ibias vdd 0 quad_div2

* BUFFER LOAD
* lo_buf's input, 98 fF a side at tt (AC at 5.4 GHz, both inputs at the divider's mean of 1.24 V)
Cload_ip ip 0 98f
Cload_in in 0 98f
Cload_qp qp 0 98f
Cload_qn qn 0 98f

* START KICK
* A symmetric divider can sit balanced at its operating point, so a short pulse
* on ip picks the starting state.
Ikick 0 ip pulse(0 200u 20p 10p 10p 50p 1)

.options method=trap
.control
set num_threads=1
save ip in qp qn ckp ckn
tran 1.8p 4n 2n
wrdata quad_alone.dat v(ip)-v(in) v(qp)-v(qn) v(ckp) v(ckn)
.endc
.end
