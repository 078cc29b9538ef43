.subckt cml2cmos_behav inp inn out ibias vdd vddl gnd gain=20 rout=1k

Bdrive drive gnd V = v(vddl)*(0.5 + 0.5*tanh({gain}*(v(inp) - v(inn))))
Rout drive out {rout}
Cout out gnd 10f

* LOADS
Rbias ibias gnd 14k
.ends
