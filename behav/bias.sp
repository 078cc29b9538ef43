.subckt bias_behav en ibias_vco ibias_pd ibias_qd ibias_bufi ibias_bufq ibias_ps1 ibias_ps2 ibias_ps3 ibias_ps4
+ ibias_c2c ibias_cp ibias_vcm vbias vvar vmid vthr vdd vddl gnd
+ ibias=50u vbiasdrop=0.40 vvarlevel=1.3 vthrdrop=0.26

* BLOCK CURRENTS FROM VDD
Bvco vdd ibias_vco I = {ibias}*(v(en) > v(vddl)/2)
Bpd vdd ibias_pd I = {ibias}*(v(en) > v(vddl)/2)
Bqd vdd ibias_qd I = {ibias}*(v(en) > v(vddl)/2)
Bbufi vdd ibias_bufi I = {ibias}*(v(en) > v(vddl)/2)
Bbufq vdd ibias_bufq I = {ibias}*(v(en) > v(vddl)/2)
Bps1 vdd ibias_ps1 I = {ibias}*(v(en) > v(vddl)/2)
Bps2 vdd ibias_ps2 I = {ibias}*(v(en) > v(vddl)/2)
Bps3 vdd ibias_ps3 I = {ibias}*(v(en) > v(vddl)/2)
Bps4 vdd ibias_ps4 I = {ibias}*(v(en) > v(vddl)/2)

* BLOCK CURRENTS FROM VDDL
Bc2c vddl ibias_c2c I = {ibias}*(v(en) > v(vddl)/2)
Bcp vddl ibias_cp I = {ibias}*(v(en) > v(vddl)/2)
Bvcm vddl ibias_vcm I = {ibias}*(v(en) > v(vddl)/2)

* REFERENCE VOLTAGES
Bvbias vbiasdrive gnd V = v(vdd) - {vbiasdrop}
Rvbias vbiasdrive vbias 1k
Bvvar vvardrive gnd V = {vvarlevel}
Rvvar vvardrive vvar 1k
Bvmid vmiddrive gnd V = v(vddl)/2
Rvmid vmiddrive vmid 1k
Bvthr vthrdrive gnd V = v(vdd) - {vthrdrop}
Rvthr vthrdrive vthr 1k
.ends
