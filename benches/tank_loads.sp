.subckt tank_loads tp tn vthr vbias en amp_hi ibias_pd ibias_qd vdd vddl gnd

* PEAK DETECTOR
Xpeak tp tn vthr vbias en amp_hi ibias_pd vdd vddl gnd peakdet

* QUADRATURE DIVIDER
Xquad tp tn ip in qp qn ibias_qd vdd gnd quad_div2

* LO_BUF INPUTS
* Each lo_buf input is its admittance at 5.35 GHz with the inputs at 1.35 V and 100 fF on its
* outputs (ac run at tt), because two more switching pairs would lengthen every osc point.
Cbuffer_ip ip gnd 42f
Rbuffer_ip ip gnd 1.6k
Cbuffer_in in gnd 42f
Rbuffer_in in gnd 1.6k
Cbuffer_qp qp gnd 42f
Rbuffer_qp qp gnd 1.6k
Cbuffer_qn qn gnd 42f
Rbuffer_qn qn gnd 1.6k

* FIRST PRESCALER CELL
* The cell at itail = 600u is its input admittance at 10.7 GHz from the tank's 1.5 V (ac run at tt).
Cpresc_p tp gnd 28f
Rpresc_p tp gnd 52k
Cpresc_n tn gnd 28f
Rpresc_n tn gnd 52k

.ends
