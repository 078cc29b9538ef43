* PUMP AND CONVERTER BIAS
* The bias block with its vddl outputs into an idle pump and an idle cml2cmos, each through a sense
* source. An operating point of this alone gives the bias currents at the corner, which the pump
* benches then apply, because their whole decks with the bias block in them find no operating point.
.subckt pump_bias cp_bias cp_load c2c_bias c2c_load vdd vddl gnd
Vbias_en bias_en gnd {vddl}
Xbias bias_en spare spare spare spare spare spare spare spare spare c2c_bias cp_bias spare_low
+ vbias vvar vmid vthr vdd vddl gnd bias
XMspare spare spare gnd gnd sg13_lv_nmos w=45u l=0.5u ng=9          ; nine unused outputs
XMspare_low spare_low spare_low gnd gnd sg13_lv_nmos w=5u l=0.5u    ; vcmon's output
Cvmid vmid gnd 14p                                                  ; loop filter on hold

* IDLE PUMP
Xcp gnd vddl gnd vddl out cp_load vddl vddl gnd vddl gnd cp
Vout out gnd {vddl/2}

* IDLE CONVERTER
Vinp inp gnd 1.1
Vinn inn gnd 1.0
Xconvert inp inn convert_out c2c_load vdd vddl gnd cml2cmos
.ends
