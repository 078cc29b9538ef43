.subckt tank_loads tp tn vthr vbias en amp_hi ibias_pd ibias_qd vdd vddl gnd

* PEAK DETECTOR
Xpeak tp tn vthr vbias en amp_hi ibias_pd vdd vddl gnd peakdet

* QUADRATURE DIVIDER
Xquad tp tn ip in qp qn ibias_qd vdd gnd quad_div2

* LO_BUF INPUTS
* Each lo_buf input is its admittance at 5.35 GHz (42 fF and 1.6 kOhm in parallel, inputs at 1.35 V,
* 100 fF on its outputs, sizing/vco.py ac run at tt), drawn as the equal series pair so that it draws
* no DC current.
Cbuffer_ip ip buffer_ip 50f
Rbuffer_ip buffer_ip gnd 262
Cbuffer_in in buffer_in 50f
Rbuffer_in buffer_in gnd 262
Cbuffer_qp qp buffer_qp 50f
Rbuffer_qp buffer_qp gnd 262
Cbuffer_qn qn buffer_qn 50f
Rbuffer_qn buffer_qn gnd 262

* FIRST PRESCALER CELL
* The cell (itail = 600u) stands as its input admittance at 10.7 GHz (28 fF and 52 kOhm in
* parallel, tank at 1.5 V, same ac run), again as the equal series pair.
Cpresc_p tp presc_p 28f
Rpresc_p presc_p gnd 5.4
Cpresc_n tn presc_n 28f
Rpresc_n presc_n gnd 5.4

.ends
