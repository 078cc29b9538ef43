.subckt lo_buf_behav inp inn outp outn ibias vdd gnd swing=0.3 gain=4 rout=105 cin=98f

* DIFFERENTIAL STAGE
Bp drivep gnd V = v(vdd) - {swing}/2*(1 - tanh({gain}*(v(inp) - v(inn))/{swing}))
Bn driven gnd V = v(vdd) - {swing}/2*(1 + tanh({gain}*(v(inp) - v(inn))/{swing}))
Rp drivep outp {rout}
Rn driven outn {rout}

* LOADS
Cinp inp gnd {cin}
Cinn inn gnd {cin}
Rbias ibias gnd 14k
.ends
