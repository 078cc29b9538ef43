* PFD INPUTS
* ref and fb as the pfd meets them in the loop, for the benches that drive the pfd without the
* oscillator and the prescaler: the pump, detector and pump_charge benches and the model bench's pump
* and detector decks. The pfd's balance depends on fb's slow edge out of cml2cmos, so none of them may
* drive fb from an ideal source.

* fb: the prescaler's last cell and cml2cmos. drive is a logic-level gate signal, a quarter period
* high as the last cell's output is, and fb lags it by the converter's delay, which each bench
* measures at zero skew and takes off its schedule.
.subckt fb_path drive fb ibias_c2c vdd vddl gnd
* 100 uA steered into 3.3 kOhm loads as in the last presc23 cell. 62 fF a side gives the chain's
* 20 to 80% edge of about 0.3 ns at ss_hot.
Vdrive_low drive_low gnd 0.8
Idriver vdd driver_bias 50u
XMdriver_diode driver_bias driver_bias gnd gnd sg13_lv_nmos w=4u l=0.5u
XMdriver_tail driver_tail driver_bias gnd gnd sg13_lv_nmos w=8u l=0.5u        ; 100 uA
XMdriver_n fbn drive driver_tail gnd sg13_lv_nmos w=2u l=0.13u
XMdriver_p fbp drive_low driver_tail gnd sg13_lv_nmos w=2u l=0.13u
XRdriver_p vdd fbp gnd rppd w=2u l=25.44u b=0                            ; 3.3 kOhm, the cell's load
XRdriver_n vdd fbn gnd rppd w=2u l=25.44u b=0                            ; 3.3 kOhm, the cell's load
Cdriver_p fbp gnd 62f
Cdriver_n fbn gnd 62f
* The converter and the other loads on fb: div4 toward the logic and the edge monitor.
Xconvert fbp fbn fb ibias_c2c vdd vddl gnd cml2cmos
Cwfb fb gnd 10f    ; 100 um to the pfd and div4
Xfbdiv fb fb4 vddl vddl gnd div4
Xfbmon fb fb_ok vddl gnd edgemon
Clogic_fb4 fb4 gnd 5f
Clogic_fb_ok fb_ok gnd 5f
.ends

* ref: the wire from the reference input, div4 toward the logic's clock and the edge monitor.
.subckt ref_loads ref vddl gnd
Cwref ref gnd 5f    ; 50 um from the reference input
Xrefdiv ref clk vddl vddl gnd div4
Xrefmon ref ref_ok vddl gnd edgemon
Clogic_clk clk gnd 5f
Clogic_ref_ok ref_ok gnd 5f
.ends
