.subckt presc23_behav ckp ckn fop fon modin modout p ibias vdd vddl gnd itail=800u swing=0.3 delay=12p edge=10p cin=24f

* INPUTS
Bclock clock gnd V = v(ckp) - v(ckn)
Aclock [clock] [clockd] differential
.model differential adc_bridge(in_low=0 in_high=0 rise_delay=1e-12 fall_delay=1e-12)
* modin and modout are active low at CML levels, as on the transistor cell.
Bmodin active gnd V = v(vdd) - {swing}/2 - v(modin)
Amodin [active] [modind] differential
Aprogram [p] [pd] cmos
.model cmos adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12)

* NEXT STATE
* States on the input clock are out, c (the swallowed third cycle) and m, the modulus input taken when out falls.
Aoutb out outb inverter
Acb c cb inverter
Apb pd pb inverter
Aswallow [m pd] swallow gate
Aswallowb swallow swallowb inverter
Atoggle [outb cb swallowb] toggle gate
Aoutnext [toggle c] outnext either
Acnext [outb cb swallow] cnext gate
Ataken [out modind] taken gate
Akept [outb m] kept gate
Amnext [taken kept] mnext either
.model inverter d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model gate d_and(rise_delay=1e-12 fall_delay=1e-12)
.model either d_or(rise_delay=1e-12 fall_delay=1e-12)

* STATE
Aout outnext clockd null null out null flop
Ac cnext clockd null null c null flop
Am mnext clockd null null m null flop
.model flop d_dff(clk_delay={delay} rise_delay=1e-12 fall_delay=1e-12 ic=0)

* MODULUS OUTPUT
Alast [outb cb pb] last gate
Aend [last c] cycleend either
Amodout [m cycleend] modoutd gate

* OUTPUTS
Aout2 [out modoutd] [outa moda] converter
.model converter dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise={edge} t_fall={edge})
Bfop fop gnd V = v(vdd) - {swing}*(1 - v(outa))
Bfon fon gnd V = v(vdd) - {swing}*v(outa)
Bmodout modout gnd V = v(vdd) - {swing}*v(moda)

* LOADS
Cinp ckp gnd {cin}
Cinn ckn gnd {cin}
Rbias ibias gnd 14k
Bsupply vdd gnd I = 3*{itail}
.ends
