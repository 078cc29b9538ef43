.subckt cp_behav up upb dn dnb out ibias en cp_code0 cp_code1 vddl gnd icp=150u vsat=0.1

* CURRENT STEP
* 0.6 + 0.2 code of icp, so code 0 to 3 give 90, 120, 150 and 180 uA at 150 uA.
Bstep step gnd V = 0.6 + 0.2 * (v(cp_code0) > v(vddl)/2) + 0.4 * (v(cp_code1) > v(vddl)/2)
Rstep step gnd 1g

* PUMP
* Each current folds back within vsat of its rail, as the cascodes do.
Bpump gnd out I = (v(en) > v(vddl)/2) * {icp} * v(step)
+ * ((v(up) - v(dn))/v(vddl)) * (v(up) > v(dn) ? tanh(max(v(vddl) - v(out), 0)/{vsat}) : tanh(max(v(out), 0)/{vsat}))

* LOADS
Rbias ibias gnd 14k
Rout out gnd 1g
Rcode0 cp_code0 gnd 1g
Rcode1 cp_code1 gnd 1g
.ends
