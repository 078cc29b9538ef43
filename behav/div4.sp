.subckt div4_behav clk out rst_n vddl gnd delay=210p edge=70p

* Two flop delays and half an edge give the 440 to 470 ps from a reference edge to
* the output that the presc bench measures at tt (schematic), 630 to 670 ps at ss_hot.

* INPUTS
Alevels [clk rst_n] [clockd resetb] cmos
.model cmos adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12)
Areset resetb reset inverter
.model inverter d_inverter(rise_delay=1e-12 fall_delay=1e-12)

* TWO TOGGLES
Afirstb first firstb inverter
Asecondb second secondb inverter
Afirst firstb clockd null reset first null flop
Asecond secondb first null reset second null flop
.model flop d_dff(clk_delay={delay} rise_delay=1e-12 fall_delay=1e-12 reset_delay=1e-12 ic=0)

* OUTPUT
Aout [second] [outa] converter
.model converter dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise={edge} t_fall={edge})
Bout out gnd V = v(vddl)*v(outa)
.ends
