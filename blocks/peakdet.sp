.subckt peakdet tp tn vthr vbias en amp_hi ibias vdd vddl gnd

* INPUT COUPLING
* The tank is centred on vdd, so the followers take its swing through cmim onto vbias,
* where a tap between vdd and vbias can reach the detected level.
XCin_p tp follower_base_p cap_cmim w=3.6u l=3.6u           ; 20 fF, c near 0.74 against the follower base
XCin_n tn follower_base_n cap_cmim w=3.6u l=3.6u           ; 20 fF, c near 0.74 against the follower base
XRin_p vbias follower_base_p gnd rppd w=0.5u l=50u b=0     ; 26 kOhm, corner far below the tank
XRin_n vbias follower_base_n gnd rppd w=0.5u l=50u b=0     ; 26 kOhm, corner far below the tank

* PEAK FOLLOWERS
XQdetect_p vdd follower_base_p detect gnd npn13G2 Nx=1    ; smallest device, least tank load
XQdetect_n vdd follower_base_n detect gnd npn13G2 Nx=1    ; smallest device, least tank load
XChold detect gnd cap_cmim w=7.5u l=7.5u                   ; 85 fF, settles in under 1 ns

* THRESHOLD REPLICA
* The replica runs at four times the hold current, near the peak current of a follower while it
* recharges the hold node, so that the two VBE largely cancel over temperature.
XQreplica vdd vthr replica gnd npn13G2 Nx=1               ; matches the followers
XCreplica replica gnd cap_cmim w=7.5u l=7.5u               ; same load as the detector

* BIAS MIRROR
XMbias ibias ibias gnd gnd sg13_lv_nmos w=2u l=1u ng=1                  ; 50 uA reference, long for matching
XMsink_detect detect ibias gnd gnd sg13_lv_nmos w=0.6u l=1u ng=1        ; 15 uA discharge, sets the settling time
XMsink_replica replica ibias gnd gnd sg13_lv_nmos w=2.4u l=1u ng=1      ; 60 uA, VBE of a follower at its charging peak
XMsink_tail pbias ibias gnd gnd sg13_lv_nmos w=1.6u l=1u ng=1           ; 40 uA into the PMOS bias
XMpbias pbias pbias vdd vdd sg13_lv_pmos w=4u l=1u ng=1                 ; 40 uA diode

* COMPARATOR
XMtail comp_tail pbias vdd vdd sg13_lv_pmos w=4u l=1u ng=1              ; 40 uA tail
XMin_detect load_detect detect comp_tail vdd sg13_lv_pmos w=4u l=0.5u ng=2     ; low common mode near 0.5 V
XMin_replica comp_out replica comp_tail vdd sg13_lv_pmos w=4u l=0.5u ng=2      ; low common mode near 0.5 V
XMload_detect load_detect load_detect gnd gnd sg13_lv_nmos w=1u l=0.5u ng=1    ; mirror load
XMload_replica comp_out load_detect gnd gnd sg13_lv_nmos w=1u l=0.5u ng=1      ; mirror load

* OUTPUT GATE
* comp_out can rise to vdd, which keeps every terminal pair of the vddl gates within 1.65 V.
XMnand_p1 amp_low comp_out vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1     ; minimum logic
XMnand_p2 amp_low en vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1           ; minimum logic
XMnand_n1 amp_low comp_out nand_mid gnd sg13_lv_nmos w=1u l=0.13u ng=1  ; minimum logic
XMnand_n2 nand_mid en gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1            ; minimum logic
XMout_p amp_hi amp_low vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1         ; minimum logic
XMout_n amp_hi amp_low gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1         ; minimum logic

* WIRE LOAD
Cw_detect detect gnd 2f        ; 20 um to the comparator
Cw_amp_hi amp_hi gnd 5f        ; 50 um to the logic

.ends
