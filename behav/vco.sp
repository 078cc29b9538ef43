.subckt vco_behav tp tn vctrl vvar band0 band1 band2 trim0 trim1 trim2 trim3 trim4 ibias vbias vdd vddl gnd
+ fnom=10.85e9 f0=11.17e9 f1=11.01e9 f2=10.85e9 f3=10.69e9 f4=10.53e9 f5=10.37e9 f6=10.21e9 f7=10.05e9
+ kv=575e6 kv2=0 vc=0.6 amp0=0.1 ampstep=0.01 isupply=3m

* CODES
* A higher band code adds bank capacitance, so the band frequencies fall with the code.
Bband code gnd V = (v(band0) > v(vddl)/2) + 2*(v(band1) > v(vddl)/2) + 4*(v(band2) > v(vddl)/2)
Btrim trimcode gnd V = (v(trim0) > v(vddl)/2) + 2*(v(trim1) > v(vddl)/2) + 4*(v(trim2) > v(vddl)/2)
+ + 8*(v(trim3) > v(vddl)/2) + 16*(v(trim4) > v(vddl)/2)

* TUNING CURVE
Bcentre fband gnd V = v(code) < 0.5 ? {f0} : v(code) < 1.5 ? {f1} : v(code) < 2.5 ? {f2} : v(code) < 3.5 ? {f3}
+ : v(code) < 4.5 ? {f4} : v(code) < 5.5 ? {f5} : v(code) < 6.5 ? {f6} : {f7}

* PHASE INTEGRATOR
* Only the departure from fnom is integrated, in cycles on a 1 nF node, so that the node stays small
* and the solver's relative tolerance does not turn into phase error over a long run. The current is
* held off at time zero, which starts the phase at zero. vctrl's excursion is clamped to the low
* supply and squared as a product, so that a diverging Newton step cannot overflow it.
Bexcursion excursion gnd V = min(max(v(vctrl), 0), v(vddl)) - {vc}
Bfreq gnd excess I = (time > 0)*1e-9*(v(fband) + {kv}*v(excursion) + {kv2}*v(excursion)*v(excursion) - {fnom})
Cphase excess gnd 1n
Rphase excess gnd 1e12

* TANK SWING
Bamp swing gnd V = {amp0} + {ampstep}*v(trimcode)
Btp tp gnd V = v(vdd) + v(swing)*sin(6.283185307179586*({fnom}*time + v(excess)))
Btn tn gnd V = v(vdd) - v(swing)*sin(6.283185307179586*({fnom}*time + v(excess)))

* LOADS
Rbias ibias gnd 14k
Rvvar vvar gnd 1g
Rvbias vbias gnd 1g
Rvctrl vctrl gnd 1g
Bsupply vdd gnd I = {isupply}
.ends
