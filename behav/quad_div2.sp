.subckt quad_div2_behav ckp ckn ip in qp qn ibias vdd gnd swing=0.52 delay=8p edge=10p cin=141f rin=2.6k

* CLOCK
Bclock clock gnd V = v(ckp) - v(ckn)
Aclock [clock] [clockd] threshold
.model threshold adc_bridge(in_low=0 in_high=0 rise_delay=1e-12 fall_delay=1e-12)
Ainvert clockd clockb inverter
.model inverter d_inverter(rise_delay=1e-12 fall_delay=1e-12)

* MASTER AND SLAVE
Ainvq qd qbar inverter
Ai qbar clockd null null id null flop
Aq id clockb null null qd null flop
.model flop d_dff(clk_delay={delay} rise_delay=1e-12 fall_delay=1e-12 ic=0)

* CML OUTPUTS
Aout [id qd] [ia qa] converter
.model converter dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise={edge} t_fall={edge})
Bip ip gnd V = v(vdd) - {swing}*(1 - v(ia))
Bin in gnd V = v(vdd) - {swing}*v(ia)
Bqp qp gnd V = v(vdd) - {swing}*(1 - v(qa))
Bqn qn gnd V = v(vdd) - {swing}*v(qa)

* LOADS
* The tank sees the divider through its coupling capacitors, as a capacitor and a shunt loss.
Cinp ckp vdd {cin}
Rinp ckp vdd {rin}
Cinn ckn vdd {cin}
Rinn ckn vdd {rin}
Rbias ibias gnd 14k
.ends
