.subckt presc23 ckp ckn fop fon modin modout p ibias vdd vddl gnd itail=600u

* modin and modout are single-ended and active low, so the last cell of a chain
* ties modin to gnd. The end-of-cycle latches run at the full itail. At half of
* it the modulus pulse of cell 3 came out too weak at ss_hot, and neither cell 2
* nor cell 1 swallowed.
* The end-of-cycle loads are 1.3 times the others, so that modout and swallowp
* reach well past the reference of the single-ended gates they drive. With equal
* loads, fast rppd against a fixed bias current left the modulus pulse 29 mV
* past it, and cell 1 never swallowed.
.param rload={0.33 / itail}
.param rcycle={1.3 * rload}
.param fingers={floor(itail / 25u + 0.5)}
.param wclock={itail / 120}

* TAIL MIRROR AND CLOCK BIAS
* The bias current drops 0.53 V across Rbias above the mirror diode. That node
* biases the clock gates and leaves the tails about 0.25 V of drain voltage.
XRbias ibias nbias gnd rppd w=0.5u l=20.1u b=0                     ; 10.5 kOhm, tail drain near 0.25 V
XMref nbias nbias gnd gnd sg13_lv_nmos w=4.5u l=0.5u ng=2           ; 50 uA at gm/id 10, long for matching
XCbias ibias gnd cap_cmim w=10u l=10u                               ; 150 fF, holds the bias against clock feedthrough
XMtail_master master_tail nbias gnd gnd sg13_lv_nmos w={2.25u * fingers} l=0.5u ng={fingers}     ; itail copy, one finger per 25 uA
XMtail_slave slave_tail nbias gnd gnd sg13_lv_nmos w={2.25u * fingers} l=0.5u ng={fingers}       ; itail copy, one finger per 25 uA
XMtail_mod mod_tail nbias gnd gnd sg13_lv_nmos w={2.25u * fingers} l=0.5u ng={fingers}       ; itail copy, one finger per 25 uA
XMtail_swallow swallow_tail nbias gnd gnd sg13_lv_nmos w={2.25u * fingers} l=0.5u ng={fingers}       ; itail copy, one finger per 25 uA

* CLOCK COUPLING
XCcouple_p ckp clockp cap_cmim w=9u l=9u                            ; 120 fF, passes 0.8 of the drive
XCcouple_n ckn clockn cap_cmim w=9u l=9u                            ; 120 fF, passes 0.8 of the drive
XRfeed_p clockp ibias gnd rppd w=0.5u l=39u b=0                      ; 20 kOhm, corner near 50 MHz
XRfeed_n clockn ibias gnd rppd w=0.5u l=39u b=0                      ; 20 kOhm, corner near 50 MHz

* SWING REFERENCE
* The mean of fop and fon stays at vdd minus half the swing whatever the state,
* so it serves as the threshold of the single-ended gate inputs.
XRmean_p fop reference gnd rppd w=0.5u l={(20 * rload - 140) / 513.4 * 1u} b=0    ; 20x the load, 2.5 percent of the swing
XRmean_n fon reference gnd rppd w=0.5u l={(20 * rload - 140) / 513.4 * 1u} b=0    ; 20x the load, 2.5 percent of the swing
XCreference reference vdd cap_cmim w=6u l=6u                         ; 54 fF, base current kicks

* MASTER LATCH WITH NOR INPUT
XMtrack_master master_data clockn master_tail gnd sg13_lv_nmos w={wclock} l=0.13u ng=2    ; 60 A/m when balanced
XMhold_master master_hold clockp master_tail gnd sg13_lv_nmos w={wclock} l=0.13u ng=2     ; 60 A/m when balanced
XQmaster_fo masterp fop master_data gnd npn13G2 Nx=1                  ; itail below 1 mA, one emitter
XQmaster_swallow masterp swallowp master_data gnd npn13G2 Nx=1        ; same as fo input
XQmaster_reference mastern reference master_data gnd npn13G2 Nx=1     ; same as fo input
XQmaster_hold_p masterp mastern master_hold gnd npn13G2 Nx=1          ; same as fo input
XQmaster_hold_n mastern masterp master_hold gnd npn13G2 Nx=1          ; same as fo input
XRmaster_p vdd masterp gnd rppd w=2u l={2u * (rload - 35) / 256.7} b=0    ; 0.3 V swing at 0.9 of the copy ratio
XRmaster_n vdd mastern gnd rppd w=2u l={2u * (rload - 35) / 256.7} b=0    ; 0.3 V swing at 0.9 of the copy ratio

* SLAVE LATCH
XMtrack_slave slave_data clockp slave_tail gnd sg13_lv_nmos w={wclock} l=0.13u ng=2       ; 60 A/m when balanced
XMhold_slave slave_hold clockn slave_tail gnd sg13_lv_nmos w={wclock} l=0.13u ng=2        ; 60 A/m when balanced
XQslave_data_p fon masterp slave_data gnd npn13G2 Nx=1               ; itail below 1 mA, one emitter
XQslave_data_n fop mastern slave_data gnd npn13G2 Nx=1               ; same as data pair
XQslave_hold_p fop fon slave_hold gnd npn13G2 Nx=1                   ; same as data pair
XQslave_hold_n fon fop slave_hold gnd npn13G2 Nx=1                   ; same as data pair
XRslave_p vdd fop gnd rppd w=2u l={2u * (rload - 35) / 256.7} b=0         ; 0.3 V swing at 0.9 of the copy ratio
XRslave_n vdd fon gnd rppd w=2u l={2u * (rload - 35) / 256.7} b=0         ; 0.3 V swing at 0.9 of the copy ratio

* MODULUS LATCH WITH AND INPUT
XMtrack_mod mod_data clockn mod_tail gnd sg13_lv_nmos w={wclock} l=0.13u ng=2         ; 60 A/m when balanced
XMhold_mod mod_hold clockp mod_tail gnd sg13_lv_nmos w={wclock} l=0.13u ng=2          ; 60 A/m when balanced
XQmod_in modp modin mod_data gnd npn13G2 Nx=1                        ; itail below 1 mA, one emitter
XQmod_fo modp fon mod_data gnd npn13G2 Nx=1                          ; same as modin input
XQmod_reference modout reference mod_data gnd npn13G2 Nx=1           ; same as modin input
XQmod_hold_p modp modout mod_hold gnd npn13G2 Nx=1                   ; same as modin input
XQmod_hold_n modout modp mod_hold gnd npn13G2 Nx=1                   ; same as modin input
XRmod_p vdd modp gnd rppd w=2u l={2u * (rcycle - 35) / 256.7} b=0             ; 0.39 V swing, deep past the next cell's reference
XRmod_n vdd modout gnd rppd w=2u l={2u * (rcycle - 35) / 256.7} b=0           ; 0.39 V swing, deep past the next cell's reference

* SWALLOW LATCH
* With p low the force device takes the whole tail through swallowp, which
* holds the swallow state off without a third level in the stack.
XMtrack_swallow swallow_data clockp swallow_tail gnd sg13_lv_nmos w={wclock} l=0.13u ng=2    ; 60 A/m when balanced
XMhold_swallow swallow_hold clockn swallow_tail gnd sg13_lv_nmos w={wclock} l=0.13u ng=2     ; 60 A/m when balanced
XMforce swallowp program_low swallow_tail gnd sg13_lv_nmos w=8u l=0.13u ng=1                     ; 1.6x the widest clock device, 0.2 V more gate drive
XQswallow_data_p swallown modp swallow_data gnd npn13G2 Nx=1         ; itail below 1 mA, one emitter
XQswallow_data_n swallowp modout swallow_data gnd npn13G2 Nx=1       ; same as data pair
XQswallow_hold_p swallowp swallown swallow_hold gnd npn13G2 Nx=1     ; same as data pair
XQswallow_hold_n swallown swallowp swallow_hold gnd npn13G2 Nx=1     ; same as data pair
XRswallow_p vdd swallowp gnd rppd w=2u l={2u * (rcycle - 35) / 256.7} b=0     ; 0.39 V swing, deep past the master's reference
XRswallow_n vdd swallown gnd rppd w=2u l={2u * (rcycle - 35) / 256.7} b=0     ; 0.39 V swing, deep past the master's reference

* PROGRAM BIT
XMprogram_n program_low p gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1      ; static, smallest
XMprogram_p program_low p vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1    ; static, twice the nmos

* WIRE LOAD
Cw_fop fop gnd 4f                ; 40 um to the next cell
Cw_fon fon gnd 4f                ; 40 um to the next cell
Cw_modout modout gnd 4f          ; 40 um to the previous cell
Cw_masterp masterp gnd 2f
Cw_mastern mastern gnd 2f
Cw_clockp clockp gnd 3f          ; 30 um to four latches
Cw_clockn clockn gnd 3f          ; 30 um to four latches

.ends
