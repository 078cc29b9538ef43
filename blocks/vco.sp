.subckt vco tp tn vctrl vvar band0 band1 band2 trim0 trim1 trim2 trim3 trim4 ibias vbias vdd vddl gnd

* CORE PAIR
XQcore_p tp base_p tail gnd npn13G2 Nx=4               ; pulses near 6 mA at the top trim code
XQcore_n tn base_n tail gnd npn13G2 Nx=4               ; pulses near 6 mA at the top trim code
XCcouple_p tn base_p cap_cmim w=5.8u l=5.8u            ; 52 fF, k near 0.6 against the base
XCcouple_n tp base_n cap_cmim w=5.8u l=5.8u            ; 52 fF, k near 0.6 against the base
XRbase_p vbias base_p gnd rppd w=1u l=7u b=0           ; 2 kOhm, low base impedance since VCE passes BVCEO
XRbase_n vbias base_n gnd rppd w=1u l=7u b=0           ; 2 kOhm, low base impedance since VCE passes BVCEO

* TAIL CAPACITOR
* The tail capacitance must stay below the squegging bound 2 Ctank / (k (1 - 2 I1(x) / (x I0(x)))),
* where Ctank is the capacitance of one side, k the base coupling ratio and x = k A / VT. It comes from
* the envelope of the tank and the tail voltage linearised around the operating point of the exponential pair.
XCtail tail gnd cap_cmim w=36u l=36u                   ; 1.95 pF, 0.6 of the squegging bound

* TAIL DAC
* Unit fingers of 4u/0.5u at 12.5 uA keep Vdsat near 0.13 V, under the 0.21 V that the oscillating
* tail keeps at slow process, 1.425 V and -40 C.
XMref ibias ibias gnd gnd sg13_lv_nmos w=16u l=0.5u ng=4                 ; four unit fingers for 50 uA
* The tail steps up by about 0.1 V as the oscillation builds and reaches the mirror gates through
* their overlap capacitance. The gate filter holds the tail current through that step.
XRmirror ibias mirror_gate gnd rppd w=0.5u l=20u b=0         ; 10 kOhm gate filter
XCmirror mirror_gate gnd cap_cmim w=58u l=58u                ; 5 pF, gate step under 3 mV
XMtail_fixed tail mirror_gate gnd gnd sg13_lv_nmos w=160u l=0.5u ng=40         ; 0.5 mA, keeps start-up at code 0

* TRIM LEGS
* Each bit switches its leg at the gate. A switch in the source would take its drop off the leg's
* Vgs, about 14% of the leg current per 10 mV at gm/id 14.
XMtail_trim0 tail gate_trim0 gnd gnd sg13_lv_nmos w=24u l=0.5u ng=6      ; 75 uA, one LSB
XMtail_trim1 tail gate_trim1 gnd gnd sg13_lv_nmos w=48u l=0.5u ng=12     ; 150 uA
XMtail_trim2 tail gate_trim2 gnd gnd sg13_lv_nmos w=96u l=0.5u ng=24     ; 300 uA
XMtail_trim3 tail gate_trim3 gnd gnd sg13_lv_nmos w=192u l=0.5u ng=48    ; 600 uA
XMtail_trim4 tail gate_trim4 gnd gnd sg13_lv_nmos w=384u l=0.5u ng=96    ; 1.2 mA, 2.84 mA in all at code 31 with the tail at 0.36 V

* LEG SWITCHES
* Minimum devices, since the pass switches carry no DC current.
XMpass_trim0 mirror_gate trim0 gate_trim0 gnd sg13_lv_nmos w=1u l=0.13u
XMhold_trim0 gate_trim0 trim_low0 gnd gnd sg13_lv_nmos w=1u l=0.13u
XMinvert_p0 trim_low0 trim0 vddl vddl sg13_lv_pmos w=1u l=0.13u
XMinvert_n0 trim_low0 trim0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u
XMpass_trim1 mirror_gate trim1 gate_trim1 gnd sg13_lv_nmos w=1u l=0.13u
XMhold_trim1 gate_trim1 trim_low1 gnd gnd sg13_lv_nmos w=1u l=0.13u
XMinvert_p1 trim_low1 trim1 vddl vddl sg13_lv_pmos w=1u l=0.13u
XMinvert_n1 trim_low1 trim1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u
XMpass_trim2 mirror_gate trim2 gate_trim2 gnd sg13_lv_nmos w=1u l=0.13u
XMhold_trim2 gate_trim2 trim_low2 gnd gnd sg13_lv_nmos w=1u l=0.13u
XMinvert_p2 trim_low2 trim2 vddl vddl sg13_lv_pmos w=1u l=0.13u
XMinvert_n2 trim_low2 trim2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u
XMpass_trim3 mirror_gate trim3 gate_trim3 gnd sg13_lv_nmos w=1u l=0.13u
XMhold_trim3 gate_trim3 trim_low3 gnd gnd sg13_lv_nmos w=1u l=0.13u
XMinvert_p3 trim_low3 trim3 vddl vddl sg13_lv_pmos w=1u l=0.13u
XMinvert_n3 trim_low3 trim3 gnd gnd sg13_lv_nmos w=0.5u l=0.13u
XMpass_trim4 mirror_gate trim4 gate_trim4 gnd sg13_lv_nmos w=1u l=0.13u
XMhold_trim4 gate_trim4 trim_low4 gnd gnd sg13_lv_nmos w=1u l=0.13u
XMinvert_p4 trim_low4 trim4 vddl vddl sg13_lv_pmos w=1u l=0.13u
XMinvert_n4 trim_low4 trim4 gnd gnd sg13_lv_nmos w=0.5u l=0.13u

* BAND BANK
* A set band bit closes its switch and adds its capacitors, so the frequency falls as the code rises.
XCbank_p0 tp bank_p0 cap_cmim w=4.17u l=4.17u          ; one band step, 170 to 200 MHz
XCbank_n0 tn bank_n0 cap_cmim w=4.17u l=4.17u          ; one band step, 170 to 200 MHz
XMbank0 bank_p0 band0 bank_n0 gnd sg13_lv_nmos w=9u l=0.13u ng=2     ; on-resistance small against the step
XRbank_p0 bank_p0 gnd gnd rppd w=0.5u l=20u b=0        ; 10 kOhm, DC path for the open switch
XRbank_n0 bank_n0 gnd gnd rppd w=0.5u l=20u b=0        ; 10 kOhm, DC path for the open switch
XCbank_p1 tp bank_p1 cap_cmim w=5.9u l=5.9u            ; two steps
XCbank_n1 tn bank_n1 cap_cmim w=5.9u l=5.9u            ; two steps
XMbank1 bank_p1 band1 bank_n1 gnd sg13_lv_nmos w=18u l=0.13u ng=4    ; twice bit 0
XRbank_p1 bank_p1 gnd gnd rppd w=0.5u l=20u b=0        ; 10 kOhm, DC path for the open switch
XRbank_n1 bank_n1 gnd gnd rppd w=0.5u l=20u b=0        ; 10 kOhm, DC path for the open switch
XCbank_p2 tp bank_p2 cap_cmim w=8.33u l=8.33u          ; four steps
XCbank_n2 tn bank_n2 cap_cmim w=8.33u l=8.33u          ; four steps
XMbank2 bank_p2 band2 bank_n2 gnd sg13_lv_nmos w=36u l=0.13u ng=8    ; four times bit 0
XRbank_p2 bank_p2 gnd gnd rppd w=0.5u l=20u b=0        ; 10 kOhm, DC path for the open switch
XRbank_n2 bank_n2 gnd gnd rppd w=0.5u l=20u b=0        ; 10 kOhm, DC path for the open switch

* BAND CENTRE
XCcentre_p tp gnd cap_cmim w=12.55u l=12.55u               ; 238 fF, sets band 3 near 10.7 GHz with the extracted divider
XCcentre_n tn gnd cap_cmim w=12.55u l=12.55u               ; 238 fF, sets band 3 near 10.7 GHz with the extracted divider

* VARACTORS
* Each section sees vgs = tap - vctrl. Five taps 0.175 V apart span 0.6 to 1.3 V, so the slopes cover
* the whole window at every corner. The end sections are the largest because each has one neighbour
* to share the window's edge with, and the middle one is the smallest because two overlap it.
XCvar_p0 tp var_gate_p0 cap_cmim w=10.8u l=10.8u               ; 177 fF, four times the varactor
XMvar_p0 vctrl var_gate_p0 vctrl gnd sg13_lv_nmos w=6.0u l=0.5u ng=2 ; end section, alone at the window's foot
XRvar_p0 var_tap0 var_gate_p0 gnd rppd w=0.5u l=30u b=0        ; 16 kOhm, high against the varactor at 10 GHz
XCvar_n0 tn var_gate_n0 cap_cmim w=10.8u l=10.8u               ; 177 fF, four times the varactor
XMvar_n0 vctrl var_gate_n0 vctrl gnd sg13_lv_nmos w=6.0u l=0.5u ng=2 ; end section, alone at the window's foot
XRvar_n0 var_tap0 var_gate_n0 gnd rppd w=0.5u l=30u b=0        ; 16 kOhm, high against the varactor at 10 GHz
XCvar_p1 tp var_gate_p1 cap_cmim w=9.0u l=9.0u                 ; 123 fF, four times the varactor
XMvar_p1 vctrl var_gate_p1 vctrl gnd sg13_lv_nmos w=4.2u l=0.5u ng=2 ; inner section
XRvar_p1 var_tap1 var_gate_p1 gnd rppd w=0.5u l=30u b=0        ; 16 kOhm, high against the varactor at 10 GHz
XCvar_n1 tn var_gate_n1 cap_cmim w=9.0u l=9.0u                 ; 123 fF, four times the varactor
XMvar_n1 vctrl var_gate_n1 vctrl gnd sg13_lv_nmos w=4.2u l=0.5u ng=2 ; inner section
XRvar_n1 var_tap1 var_gate_n1 gnd rppd w=0.5u l=30u b=0        ; 16 kOhm, high against the varactor at 10 GHz
XCvar_p2 tp var_gate_p2 cap_cmim w=8.4u l=8.4u                 ; 107 fF, four times the varactor
XMvar_p2 vctrl var_gate_p2 vctrl gnd sg13_lv_nmos w=3.6u l=0.5u ng=2 ; middle section, overlapped from both sides
XRvar_p2 var_tap2 var_gate_p2 gnd rppd w=0.5u l=30u b=0        ; 16 kOhm, high against the varactor at 10 GHz
XCvar_n2 tn var_gate_n2 cap_cmim w=8.4u l=8.4u                 ; 107 fF, four times the varactor
XMvar_n2 vctrl var_gate_n2 vctrl gnd sg13_lv_nmos w=3.6u l=0.5u ng=2 ; middle section, overlapped from both sides
XRvar_n2 var_tap2 var_gate_n2 gnd rppd w=0.5u l=30u b=0        ; 16 kOhm, high against the varactor at 10 GHz
XCvar_p3 tp var_gate_p3 cap_cmim w=9.0u l=9.0u                 ; 123 fF, four times the varactor
XMvar_p3 vctrl var_gate_p3 vctrl gnd sg13_lv_nmos w=4.2u l=0.5u ng=2 ; inner section
XRvar_p3 var_tap3 var_gate_p3 gnd rppd w=0.5u l=30u b=0        ; 16 kOhm, high against the varactor at 10 GHz
XCvar_n3 tn var_gate_n3 cap_cmim w=9.0u l=9.0u                 ; 123 fF, four times the varactor
XMvar_n3 vctrl var_gate_n3 vctrl gnd sg13_lv_nmos w=4.2u l=0.5u ng=2 ; inner section
XRvar_n3 var_tap3 var_gate_n3 gnd rppd w=0.5u l=30u b=0        ; 16 kOhm, high against the varactor at 10 GHz
XCvar_p4 tp var_gate_p4 cap_cmim w=10.8u l=10.8u               ; 177 fF, four times the varactor
XMvar_p4 vctrl var_gate_p4 vctrl gnd sg13_lv_nmos w=6.0u l=0.5u ng=2 ; end section, alone at the window's top
XRvar_p4 var_tap4 var_gate_p4 gnd rppd w=0.5u l=30u b=0        ; 16 kOhm, high against the varactor at 10 GHz
XCvar_n4 tn var_gate_n4 cap_cmim w=10.8u l=10.8u               ; 177 fF, four times the varactor
XMvar_n4 vctrl var_gate_n4 vctrl gnd sg13_lv_nmos w=6.0u l=0.5u ng=2 ; end section, alone at the window's top
XRvar_n4 var_tap4 var_gate_n4 gnd rppd w=0.5u l=30u b=0        ; 16 kOhm, high against the varactor at 10 GHz

* VARACTOR BIAS LADDER
XRladder4 vvar var_tap4 gnd rppd w=0.5u l=0.5u b=0             ; contact only, top tap at vvar
XRladder3 var_tap4 var_tap3 gnd rppd w=0.5u l=65.3u b=0        ; 0.175 V step at 5 uA
XRladder2 var_tap3 var_tap2 gnd rppd w=0.5u l=65.3u b=0        ; 0.175 V step at 5 uA
XRladder1 var_tap2 var_tap1 gnd rppd w=0.5u l=65.3u b=0        ; 0.175 V step at 5 uA
XRladder0 var_tap1 var_tap0 gnd rppd w=0.5u l=65.3u b=0        ; 0.175 V step at 5 uA
XRladder_bottom var_tap0 gnd gnd rppd w=0.5u l=225.9u b=0      ; 0.6 V at the bottom tap
XCtap4 var_tap4 gnd cap_cmim w=20u l=20u                       ; 0.6 pF, keeps tap noise off the gates
XCtap3 var_tap3 gnd cap_cmim w=20u l=20u                       ; 0.6 pF, keeps tap noise off the gates
XCtap2 var_tap2 gnd cap_cmim w=20u l=20u                       ; 0.6 pF, keeps tap noise off the gates
XCtap1 var_tap1 gnd cap_cmim w=20u l=20u                       ; 0.6 pF, keeps tap noise off the gates
XCtap0 var_tap0 gnd cap_cmim w=20u l=20u                       ; 0.6 pF, keeps tap noise off the gates

* WIRE LOAD
Cw_tp tp gnd 10f           ; 100 um to the divider and prescaler
Cw_tn tn gnd 10f           ; 100 um to the divider and prescaler
Cw_tail tail gnd 5f        ; 50 um across the tail DAC

.ends
