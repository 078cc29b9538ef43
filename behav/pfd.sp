.subckt pfd_behav ref fb up upb dn dnb far clr vddl gnd reset=150p edge=20p width=300p

* INPUTS
Alevels [ref fb clr] [refd fbd clrd] cmos
.model cmos adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12)

* TRISTATE CORE
Aup one refd null clear upd null flop
Adn one fbd null clear dnd null flop
Aboth [upd dnd] clear resetgate
Aone one tiehigh
.model flop d_dff(clk_delay=20p rise_delay=1e-12 fall_delay=1e-12 reset_delay=1e-12 ic=0)
.model resetgate d_and(rise_delay={reset} fall_delay={reset})
.model tiehigh d_pullup(load=1e-12)

* OUTPUTS
Aout [upd dnd] [upa dna] converter
.model converter dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise={edge} t_fall={edge})
Bup up gnd V = v(vddl)*v(upa)
Bupb upb gnd V = v(vddl)*(1 - v(upa))
Bdn dn gnd V = v(vddl)*v(dna)
Bdnb dnb gnd V = v(vddl)*(1 - v(dna))

* PHASE ERROR FLAG
* A ramp runs while exactly one of up and dn is on and is cleared otherwise, and far is set when it
* passes the width.
Bramp gnd ramp I = (v(upa) > 0.5) != (v(dna) > 0.5) ? 1e-12/{width} : -1e-3*v(ramp)
Cramp ramp gnd 1p
Rramp ramp gnd 1g
Aramp [ramp] [wide] ramplevel
.model ramplevel adc_bridge(in_low=1 in_high=1 rise_delay=1e-12 fall_delay=1e-12)
Afar one wide null clrd fard null flop
Afarout [fard] [fara] converter
Bfar far gnd V = v(vddl)*v(fara)
.ends
