.subckt presc_chain ckp ckn p0 p1 p2 p3 fbp fbn ibias1 ibias2 ibias3 ibias4 vdd vddl gnd

* DIVIDE BY 2 OR 3 CELLS
* Each cell sees half the clock rate of the one before, so its tail falls too.
* The last cell holds its modulus input active, and its output is the feedback.
X1 ckp ckn out1p out1n mod1 mod1out p0 ibias1 vdd vddl gnd presc23 itail=600u
X2 out1p out1n out2p out2n mod2 mod1 p1 ibias2 vdd vddl gnd presc23 itail=300u
X3 out2p out2n out3p out3n mod3 mod2 p2 ibias3 vdd vddl gnd presc23 itail=150u
X4 out3p out3n fbp fbn gnd mod3 p3 ibias4 vdd vddl gnd presc23 itail=100u

.ends
