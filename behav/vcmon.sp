.subckt vcmon_behav vctrl vc_lo vc_hi ibias vddl gnd margin=0.3

Blo vc_lo gnd V = v(vctrl) < {margin} ? v(vddl) : 0
Bhi vc_hi gnd V = v(vctrl) > v(vddl) - {margin} ? v(vddl) : 0

* LOADS
Rbias ibias gnd 14k
.ends
