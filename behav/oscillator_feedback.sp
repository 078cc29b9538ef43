.subckt oscillator_feedback_behav vctrl band0 band1 band2 fbp fbn vdd vddl gnd
+ fnom=10.85e9 f0=11.17e9 f1=11.01e9 f2=10.85e9 f3=10.69e9 f4=10.53e9 f5=10.37e9 f6=10.21e9 f7=10.05e9
+ kv=575e6 kv2=0 vc=0.6 ratio=31 delay=0 threshold=0 sharpness=20 swing=0.3 common=1.35 polarity=1
+ cin=0.2p rout=200

* The oscillator and the prescaler chain as one phase, with the chain's output at CML levels. The
* output follows the divided phase, so the time step follows the reference rather than the tank.

* CODES
Bband code gnd V = (v(band0) > v(vddl)/2) + 2*(v(band1) > v(vddl)/2) + 4*(v(band2) > v(vddl)/2)

* TUNING CURVE
* Only the band of the fit carries the fitted curve. The others are one band step away each.
Bcentre fband gnd V = v(code) < 0.5 ? {f0} : v(code) < 1.5 ? {f1} : v(code) < 2.5 ? {f2} : v(code) < 3.5 ? {f3}
+ : v(code) < 4.5 ? {f4} : v(code) < 5.5 ? {f5} : v(code) < 6.5 ? {f6} : {f7}
* vctrl's excursion is clamped to the low supply and squared as a product, because a diverging
* Newton step once took it to -1e174 and the power overflowed.
Bexcursion excursion gnd V = min(max(v(vctrl), 0), v(vddl)) - {vc}
Boffset offset gnd V = v(fband) + {kv}*v(excursion) + {kv2}*v(excursion)*v(excursion) - {fnom}

* PHASE INTEGRATOR
* Only the departure from fnom is integrated, in cycles on a 1 nF node, so that the node stays small
* and the solver's relative tolerance does not turn into phase error over a long run.
Bfreq gnd excess I = (time > 0)*1e-9*v(offset)
Cphase excess gnd 1n
Rphase excess gnd 1e12

* DIVIDED OUTPUT
* The chain's delay is applied to the phase to first order, which is exact at a constant frequency.
* threshold sets the duty and sharpness the edge, and the output is scaled to swing either way.
Bphase divided gnd V = ({fnom}*time + v(excess) - {delay}*({fnom} + v(offset)))/{ratio}
Bshape shape gnd V = tanh({sharpness}*(sin(6.283185307179586*v(divided)) - {threshold}))
Bdiff diff gnd V = {polarity}*{swing}*(2*(v(shape) - tanh({sharpness}*(-1 - {threshold})))
+ /(tanh({sharpness}*(1 - {threshold})) - tanh({sharpness}*(-1 - {threshold}))) - 1)
Bfbp drivep gnd V = {common} + v(diff)/2
Bfbn driven gnd V = {common} - v(diff)/2
Rp drivep fbp {rout}
Rn driven fbn {rout}

* LOADS
Cvctrl vctrl gnd {cin}
Rvctrl vctrl gnd 1g
.ends
