* SUPPLIES
Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}
Vcoil vdd coil_tap 0

* BIAS BLOCK
Ven en 0 {vddl}
Xbias en ibias_vco ibias_pd ibias_qd ibias_spare ibias_spare ibias_spare ibias_spare ibias_spare ibias_spare
+ ibias_spare_low ibias_spare_low ibias_spare_low vbias vvar vmid vthr vdd vddl 0 bias
XMspare ibias_spare ibias_spare 0 0 sg13_lv_nmos w=30u l=0.5u ng=6            ; six unused outputs
XMspare_low ibias_spare_low ibias_spare_low 0 0 sg13_lv_nmos w=15u l=0.5u ng=3    ; three unused outputs
Cvmid vmid 0 14p           ; loop filter on hold

* BASE RESISTOR PROBE
* The same rppd as the core's base resistors. Its current at the operating point gives their
* resistance at the corner, from which the script takes the base current.
Vrbase rbase_probe 0 0.1
XRbase_probe rbase_probe 0 0 rppd w=1u l=7u b=0

* CONTROLS
Vctrl vctrl 0 0.6
Vband0 band0 0 0
Vband1 band1 0 0
Vband2 band2 0 0
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0
Vtrim3 trim3 0 0
Vtrim4 trim4 0 0

* TANK
Xcoil tp tn coil_tap 0 coil_pi
Xdut tp tn vctrl vvar band0 band1 band2 trim0 trim1 trim2 trim3 trim4 ibias_vco vbias vdd vddl 0 vco
Xloads tp tn vthr vbias en amp_hi ibias_pd ibias_qd vdd vddl 0 tank_loads

* START-UP KICK
Ikick tn tp pulse(0 3m 0 10p 10p 30p 1)
