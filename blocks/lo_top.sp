.subckt lo_top ref lo_ip lo_in lo_qp lo_qn clk fb4 amp_hi far vc_lo vc_hi ref_ok fb_ok
+ band0 band1 band2 trim0 trim1 trim2 trim3 trim4 p0 p1 p2 p3 hold cp_en cp_code0 cp_code1 far_clr bias_en rst_n
+ vdd vddl gnd

* OSCILLATOR AND TANK
Xcoil tp tn vdd gnd coil_pi
Xvco tp tn vctrl vvar band0 band1 band2 trim0 trim1 trim2 trim3 trim4 ibias_vco vbias vdd vddl gnd vco
Xpeak tp tn vthr vbias bias_en amp_hi ibias_pd vdd vddl gnd peakdet

* QUADRATURE OUTPUTS
Xquad tp tn ip in qp qn ibias_qd vdd gnd quad_div2
Xbufi ip in lo_ip lo_in ibias_bufi vdd gnd lo_buf
Xbufq qp qn lo_qp lo_qn ibias_bufq vdd gnd lo_buf

* FEEDBACK DIVIDER
Xchain tp tn p0 p1 p2 p3 presp presn ibias_ps1 ibias_ps2 ibias_ps3 ibias_ps4 vdd vddl gnd presc_chain
Xconv presp presn fb ibias_c2c vdd vddl gnd cml2cmos
Cwfb fb gnd 10f    ; 100 um to pfd and div4

* LOGIC CLOCKS AND MONITORS
Xrefdiv ref clk rst_n vddl gnd div4
Xfbdiv fb fb4 rst_n vddl gnd div4
Xrefmon ref ref_ok vddl gnd edgemon
Xfbmon fb fb_ok vddl gnd edgemon

* PHASE DETECTOR, PUMP AND FILTER
Xpfd ref fb up upb dn dnb far far_clr vddl gnd pfd
Xcp up upb dn dnb cpout ibias_cp cp_en cp_code0 cp_code1 vddl gnd cp
Xlpf cpout vctrl hold vmid gnd lpf
Xvcmon vctrl vc_lo vc_hi ibias_vcm vddl gnd vcmon
Cwvctrl vctrl gnd 5f    ; 50 um to the varactor bias

* BIAS
Xbias bias_en ibias_vco ibias_pd ibias_qd ibias_bufi ibias_bufq ibias_ps1 ibias_ps2 ibias_ps3 ibias_ps4
+ ibias_c2c ibias_cp ibias_vcm vbias vvar vmid vthr vdd vddl gnd bias
.ends
