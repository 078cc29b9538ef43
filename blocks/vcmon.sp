.subckt vcmon vctrl vc_lo vc_hi ibias vddl gnd

* LOW THRESHOLD
* The bias current is a band-gap voltage over rppd, so its drop across rppd holds
* over supply, corner and temperature. The reference's source is the low threshold.
XMref ibias ibias threshold_low gnd sg13_lv_nmos w=100u l=4u ng=20        ; 50 uA in weak inversion, leaves the bias output in saturation
XRlow threshold_low gnd gnd rppd w=1u l=23.1u b=0                          ; 6 kOhm unit, 0.3 V at 50 uA

* HIGH THRESHOLD
* A degenerated fifth of the reference sinks through five units from vddl. Every
* resistor here is the same unit, so contacts and ends keep the ratio.
XMhigh threshold_high ibias high_source gnd sg13_lv_nmos w=20u l=4u ng=4  ; 10 uA, long against its higher drain voltage
XRhigh_source1 high_source source1 gnd rppd w=1u l=23.1u b=0
XRhigh_source2 source1 source2 gnd rppd w=1u l=23.1u b=0
XRhigh_source3 source2 source3 gnd rppd w=1u l=23.1u b=0
XRhigh_source4 source3 source4 gnd rppd w=1u l=23.1u b=0
XRhigh_source5 source4 source5 gnd rppd w=1u l=23.1u b=0
XRhigh_trim source5 gnd gnd rppd w=1u l=2.2u b=0                          ; 630 Ohm, takes out the 2% that the copy gains at its higher drain voltage
XRhigh1 vddl drop1 gnd rppd w=1u l=23.1u b=0
XRhigh2 drop1 drop2 gnd rppd w=1u l=23.1u b=0
XRhigh3 drop2 drop3 gnd rppd w=1u l=23.1u b=0
XRhigh4 drop3 drop4 gnd rppd w=1u l=23.1u b=0
XRhigh5 drop4 threshold_high gnd rppd w=1u l=23.1u b=0

* COMPARATOR BIAS
XMbias pbias ibias bias_source gnd sg13_lv_nmos w=10u l=4u ng=2           ; tenth of the reference, 5 uA
XRbias_source bias_source gnd gnd rppd w=0.5u l=116.6u b=0                 ; 60 kOhm, same drop as the reference source
XMpbias pbias pbias vddl vddl sg13_lv_pmos w=4u l=0.5u                      ; PMOS reference diode
XMnfeed nbias pbias vddl vddl sg13_lv_pmos w=2u l=0.5u                      ; 2.5 uA into the NMOS diode
XMnbias nbias nbias gnd gnd sg13_lv_nmos w=1u l=0.5u                        ; NMOS diode for the high comparator

* HIGH COMPARATOR
XMh1 high_tail nbias gnd gnd sg13_lv_nmos w=1u l=0.5u          ; 2.5 uA tail
XMh2 high_load vctrl high_tail gnd sg13_lv_nmos w=4u l=1u      ; weak inversion at 0.9 V common mode, long for offset
XMh3 high_first threshold_high high_tail gnd sg13_lv_nmos w=4u l=1u ; weak inversion at 0.9 V common mode, long for offset
XMh4 high_load high_load vddl vddl sg13_lv_pmos w=1u l=0.5u    ; mirror load
XMh5 high_first high_load vddl vddl sg13_lv_pmos w=1u l=0.5u   ; mirror load
XMh6 high_second high_first vddl vddl sg13_lv_pmos w=2u l=0.5u ; twice the load, no systematic offset
XMh7 high_second nbias gnd gnd sg13_lv_nmos w=1u l=0.5u        ; 2.5 uA load
XMh8 vc_hi high_second vddl vddl sg13_lv_pmos w=0.84u l=0.13u  ; output inverter
XMh9 vc_hi high_second gnd gnd sg13_lv_nmos w=0.42u l=0.13u    ; output inverter

* LOW COMPARATOR
XMl1 low_tail pbias vddl vddl sg13_lv_pmos w=2u l=0.5u         ; 2.5 uA tail
XMl2 low_load vctrl low_tail vddl sg13_lv_pmos w=8u l=1u       ; weak inversion at 0.3 V common mode, long for offset
XMl3 low_first threshold_low low_tail vddl sg13_lv_pmos w=8u l=1u ; weak inversion at 0.3 V common mode, long for offset
XMl4 low_load low_load gnd gnd sg13_lv_nmos w=0.5u l=0.5u      ; mirror load
XMl5 low_first low_load gnd gnd sg13_lv_nmos w=0.5u l=0.5u     ; mirror load
XMl6 low_second low_first gnd gnd sg13_lv_nmos w=1u l=0.5u     ; twice the load, no systematic offset
XMl7 low_second pbias vddl vddl sg13_lv_pmos w=2u l=0.5u       ; 2.5 uA load
XMl8 low_third low_second vddl vddl sg13_lv_pmos w=0.84u l=0.13u ; buffer
XMl9 low_third low_second gnd gnd sg13_lv_nmos w=0.42u l=0.13u ; buffer
XMl10 vc_lo low_third vddl vddl sg13_lv_pmos w=0.84u l=0.13u   ; output inverter
XMl11 vc_lo low_third gnd gnd sg13_lv_nmos w=0.42u l=0.13u     ; output inverter

* WIRE LOAD
Cw1 vc_lo gnd 10f    ; 100 um to the logic
Cw2 vc_hi gnd 10f    ; 100 um to the logic
Cw3 threshold_high gnd 2f
Cw4 threshold_low gnd 2f

.ends
