.subckt vcmon vctrl vc_lo vc_hi ibias vddl gnd

* THRESHOLD LADDER
* Four equal units put the thresholds at a quarter and three quarters of vddl.
XR1 vddl threshold_high gnd rppd w=0.5u l=28.8u b=0          ; 15 kOhm unit, 20 uA ladder
XR2 threshold_high ladder_mid gnd rppd w=0.5u l=28.8u b=0    ; 15 kOhm unit
XR3 ladder_mid threshold_low gnd rppd w=0.5u l=28.8u b=0     ; 15 kOhm unit
XR4 threshold_low gnd gnd rppd w=0.5u l=28.8u b=0            ; 15 kOhm unit

* BIAS
XMb1 ibias ibias gnd gnd sg13_lv_nmos w=20u l=0.5u ng=4      ; gm/id 16 at 50 uA
XMb2 pbias ibias gnd gnd sg13_lv_nmos w=1u l=0.5u            ; 2.5 uA into the PMOS reference
XMb3 pbias pbias vddl vddl sg13_lv_pmos w=2u l=0.5u          ; PMOS reference diode

* HIGH COMPARATOR
XMh1 high_tail ibias gnd gnd sg13_lv_nmos w=1u l=0.5u        ; 2.5 uA tail
XMh2 high_load vctrl high_tail gnd sg13_lv_nmos w=2u l=0.5u  ; weak inversion at 0.9 V common mode
XMh3 high_first threshold_high high_tail gnd sg13_lv_nmos w=2u l=0.5u ; weak inversion at 0.9 V common mode
XMh4 high_load high_load vddl vddl sg13_lv_pmos w=1u l=0.5u  ; mirror load
XMh5 high_first high_load vddl vddl sg13_lv_pmos w=1u l=0.5u ; mirror load
XMh6 high_second high_first vddl vddl sg13_lv_pmos w=2u l=0.5u ; second gain stage
XMh7 high_second ibias gnd gnd sg13_lv_nmos w=1u l=0.5u      ; 2.5 uA load
XMh8 vc_hi high_second vddl vddl sg13_lv_pmos w=0.84u l=0.13u ; output inverter
XMh9 vc_hi high_second gnd gnd sg13_lv_nmos w=0.42u l=0.13u  ; output inverter

* LOW COMPARATOR
XMl1 low_tail pbias vddl vddl sg13_lv_pmos w=2u l=0.5u       ; 2.5 uA tail
XMl2 low_load vctrl low_tail vddl sg13_lv_pmos w=4u l=0.5u   ; weak inversion at 0.3 V common mode
XMl3 low_first threshold_low low_tail vddl sg13_lv_pmos w=4u l=0.5u ; weak inversion at 0.3 V common mode
XMl4 low_load low_load gnd gnd sg13_lv_nmos w=0.5u l=0.5u    ; mirror load
XMl5 low_first low_load gnd gnd sg13_lv_nmos w=0.5u l=0.5u   ; mirror load
XMl6 low_second low_first gnd gnd sg13_lv_nmos w=1u l=0.5u   ; second gain stage
XMl7 low_second pbias vddl vddl sg13_lv_pmos w=2u l=0.5u     ; 2.5 uA load
XMl8 low_third low_second vddl vddl sg13_lv_pmos w=0.84u l=0.13u ; buffer
XMl9 low_third low_second gnd gnd sg13_lv_nmos w=0.42u l=0.13u ; buffer
XMl10 vc_lo low_third vddl vddl sg13_lv_pmos w=0.84u l=0.13u ; output inverter
XMl11 vc_lo low_third gnd gnd sg13_lv_nmos w=0.42u l=0.13u   ; output inverter

* WIRE LOAD
Cw1 vc_lo gnd 10f    ; 100 um to the logic
Cw2 vc_hi gnd 10f    ; 100 um to the logic

.ends
