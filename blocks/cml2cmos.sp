.subckt cml2cmos inp inn out ibias vdd vddl gnd

* The inputs come in through capacitors, so nothing is drawn from vdd.

* TAIL MIRROR AND INPUT BIAS
* The bias current drops 0.35 V across Rbias above the mirror diode. That node
* biases the input gates and leaves the tail about 0.2 V of drain voltage.
XRbias ibias nbias gnd rppd w=0.5u l=13.6u b=0                    ; 7.1 kOhm, tail drain near 0.2 V
XMref nbias nbias gnd gnd sg13_lv_nmos w=8u l=0.5u ng=2            ; 50 uA at gm/id 12, long for matching
XCbias ibias gnd cap_cmim w=8u l=8u                                ; 96 fF, holds the gate bias
XMtail tail nbias gnd gnd sg13_lv_nmos w=24u l=0.5u ng=6           ; 3x copy, 150 uA

* INPUT COUPLING
* The 350 MHz input has about a quarter duty, so the coupled pair rides a
* quarter swing off centre. The pair still crosses by more than 0.1 V.
XCcouple_p inp gatep cap_cmim w=8u l=8u                            ; 96 fF, passes 0.9 of the swing
XCcouple_n inn gaten cap_cmim w=8u l=8u                            ; 96 fF, passes 0.9 of the swing
XRfeed_p gatep ibias gnd rppd w=0.5u l=78u b=0                      ; 40 kOhm, corner near 40 MHz
XRfeed_n gaten ibias gnd rppd w=0.5u l=78u b=0                      ; 40 kOhm, corner near 40 MHz

* DIFFERENTIAL PAIR WITH MIRROR LOAD
XMinput_p mirror gatep tail gnd sg13_lv_nmos w=5u l=0.13u ng=2      ; 15 A/m when balanced, gm/id 12
XMinput_n amplified gaten tail gnd sg13_lv_nmos w=5u l=0.13u ng=2   ; 15 A/m when balanced, gm/id 12
XMload_diode mirror mirror vddl vddl sg13_lv_pmos w=6u l=0.13u ng=2         ; 75 uA at 0.6 V gate drive
XMload_out amplified mirror vddl vddl sg13_lv_pmos w=6u l=0.13u ng=2        ; mirror of the diode

* OUTPUT INVERTERS
XMfirst_n middle amplified gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1     ; light load on the pair
XMfirst_p middle amplified vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1     ; twice the nmos
XMdrive_n out middle gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1             ; 20 fF of pfd, div4 and edgemon
XMdrive_p out middle vddl vddl sg13_lv_pmos w=4u l=0.13u ng=2           ; twice the nmos

* WIRE LOAD
Cw_gatep gatep gnd 2f
Cw_gaten gaten gnd 2f
Cw_amplified amplified gnd 2f
Cw_out out gnd 10f               ; 100 um to the pfd and the monitors

.ends
