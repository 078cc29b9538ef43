.subckt peakdet_behav tp tn vthr vbias en amp_hi ibias vdd vddl gnd gain=0.74 tau=20n

* PEAK HOLD
Bhold gnd peak I = (abs(v(tp) - v(tn))*{gain}/2 > v(peak) ? 1e-3*(abs(v(tp) - v(tn))*{gain}/2 - v(peak)) : 0)
Cpeak peak gnd 1p
Rleak peak gnd {tau/1p}

* COMPARATOR
Bout amp_hi gnd V = (v(en) > v(vddl)/2) && (v(peak) > v(vthr) - v(vbias)) ? v(vddl) : 0

* LOADS
Rbias ibias gnd 14k
Rvbias vbias gnd 1g
.ends
