.subckt quad_div2 ckp ckn ip in qp qn ibias vdd gnd

* TAIL MIRROR
XMref ibias ibias gnd gnd sg13_lv_nmos w=4u l=0.5u ng=1                    ; gm/id 9 at 50 uA, long for matching
XMtail_master tail_master ibias gnd gnd sg13_lv_nmos w=168u l=0.5u ng=42   ; 42x copy, 2.1 mA
XMtail_slave tail_slave ibias gnd gnd sg13_lv_nmos w=168u l=0.5u ng=42     ; 42x copy, 2.1 mA

* CLOCK BIAS AND COUPLING
XRbias_top vdd clock_bias gnd rppd w=0.5u l=59u b=0        ; 30 kOhm, 20 uA divider
XRbias_bottom clock_bias gnd gnd rppd w=0.5u l=88u b=0     ; 45 kOhm, 0.9 V at 1.5 V
XCbias clock_bias gnd cap_cmim w=18u l=18u                 ; 0.5 pF against clock feedthrough
XCcouple_p ckp clock_gate_p cap_cmim w=26u l=26u           ; 1 pF, passes 0.87 of the tank swing
XCcouple_n ckn clock_gate_n cap_cmim w=26u l=26u           ; 1 pF, passes 0.87 of the tank swing
XRfeed_p clock_gate_p clock_bias gnd rppd w=0.5u l=19.4u b=0   ; 10 kOhm, light shunt on the tank
XRfeed_n clock_gate_n clock_bias gnd rppd w=0.5u l=19.4u b=0   ; 10 kOhm, light shunt on the tank

* MASTER LATCH
* Every latch device is one Nx=1 instance. The kit draws a 10% area error for each
* npn13G2 instance, and it scales the capacitance too. Parallel instances average
* the VBE error but add more capacitance error on the outputs than they remove.
XMclock_track_master track_master clock_gate_p tail_master gnd sg13_lv_nmos w=51u l=0.13u ng=15   ; 1.5 mV offset, steers 2.1 mA at 150 mV a side
XMclock_hold_master hold_master clock_gate_n tail_master gnd sg13_lv_nmos w=51u l=0.13u ng=15     ; 1.5 mV offset, steers 2.1 mA at 150 mV a side
XQtrack_master_n in qn track_master gnd npn13G2 Nx=1      ; 2.1 mA, near peak fT
XQtrack_master_p ip qp track_master gnd npn13G2 Nx=1      ; 2.1 mA, near peak fT
XQhold_master_n in ip hold_master gnd npn13G2 Nx=1        ; 2.1 mA, near peak fT
XQhold_master_p ip in hold_master gnd npn13G2 Nx=1        ; 2.1 mA, near peak fT
XRload_ip vdd ip gnd rppd w=6u l=5.51u b=0                ; 250 Ohm for 0.52 V, so R times the HBTs' capacitance error falls
XRload_in vdd in gnd rppd w=6u l=5.51u b=0                ; 250 Ohm for 0.52 V, so R times the HBTs' capacitance error falls

* SLAVE LATCH
XMclock_track_slave track_slave clock_gate_n tail_slave gnd sg13_lv_nmos w=51u l=0.13u ng=15      ; 1.5 mV offset, steers 2.1 mA at 150 mV a side
XMclock_hold_slave hold_slave clock_gate_p tail_slave gnd sg13_lv_nmos w=51u l=0.13u ng=15        ; 1.5 mV offset, steers 2.1 mA at 150 mV a side
XQtrack_slave_n qn ip track_slave gnd npn13G2 Nx=1        ; 2.1 mA, near peak fT
XQtrack_slave_p qp in track_slave gnd npn13G2 Nx=1        ; 2.1 mA, near peak fT
XQhold_slave_n qn qp hold_slave gnd npn13G2 Nx=1          ; 2.1 mA, near peak fT
XQhold_slave_p qp qn hold_slave gnd npn13G2 Nx=1          ; 2.1 mA, near peak fT
XRload_qp vdd qp gnd rppd w=6u l=5.51u b=0                ; 250 Ohm for 0.52 V, so R times the HBTs' capacitance error falls
XRload_qn vdd qn gnd rppd w=6u l=5.51u b=0                ; 250 Ohm for 0.52 V, so R times the HBTs' capacitance error falls

.ends
