.subckt oscillator_feedback_behav vctrl band0 band1 band2 fb vddl gnd
+ fnom=10.85e9 f0=11.17e9 f1=11.01e9 f2=10.85e9 f3=10.69e9 f4=10.53e9 f5=10.37e9 f6=10.21e9 f7=10.05e9
+ kv=575e6 kv2=0 vc=0.6 ratio=31 sharpness=20 delay=0 rout=200

* The oscillator and the feedback divider as one phase, for long loop runs. The feedback edge comes
* from the divided phase, so the time step follows the reference rather than the oscillator.

* CODES
Bband code gnd V = (v(band0) > v(vddl)/2) + 2*(v(band1) > v(vddl)/2) + 4*(v(band2) > v(vddl)/2)

* TUNING CURVE
Bcentre fband gnd V = v(code) < 0.5 ? {f0} : v(code) < 1.5 ? {f1} : v(code) < 2.5 ? {f2} : v(code) < 3.5 ? {f3}
+ : v(code) < 4.5 ? {f4} : v(code) < 5.5 ? {f5} : v(code) < 6.5 ? {f6} : {f7}

* PHASE INTEGRATOR
Bfreq gnd excess I = (time > 0)*1e-9*(v(fband) + {kv}*(v(vctrl) - {vc}) + {kv2}*(v(vctrl) - {vc})^2 - {fnom})
Cphase excess gnd 1n
Rphase excess gnd 1e12

* DIVIDED EDGE
Bfb drive gnd V = v(vddl)*(0.5 + 0.5*tanh({sharpness}*sin(6.283185307179586*(({fnom}*(time - {delay}) + v(excess))/{ratio} - 0.25))))
Rout drive fb {rout}
Cout fb gnd 10f
Rvctrl vctrl gnd 1g
.ends
