.subckt cp_behav up upb dn dnb out ibias en cp_code0 cp_code1 vddl gnd icp=150u vsat=0.1

* PUMP
* Each current folds back within vsat of its rail, as the cascodes do.
Bpump gnd out I = (v(en) > v(vddl)/2) * {icp}
+ * ((v(up) - v(dn))/v(vddl)) * (v(up) > v(dn) ? tanh(max(v(vddl) - v(out), 0)/{vsat}) : tanh(max(v(out), 0)/{vsat}))

* LOADS
Rbias ibias gnd 14k
Rout out gnd 1g
.ends
