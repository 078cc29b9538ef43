.subckt presc_chain_behav ckp ckn p0 p1 p2 p3 fbp fbn ibias1 ibias2 ibias3 ibias4 vdd vddl gnd

* FOUR 2/3 CELLS
X1 ckp ckn out1p out1n mod1 mod1out p0 ibias1 vdd vddl gnd presc23_behav itail=800u
X2 out1p out1n out2p out2n mod2 mod1 p1 ibias2 vdd vddl gnd presc23_behav itail=400u
X3 out2p out2n out3p out3n mod3 mod2 p2 ibias3 vdd vddl gnd presc23_behav itail=200u
X4 out3p out3n fbp fbn gnd mod3 p3 ibias4 vdd vddl gnd presc23_behav itail=150u
Rmod mod1out gnd 1meg
.ends
