.subckt bias en ibias_vco ibias_pd ibias_qd ibias_bufi ibias_bufq ibias_ps1 ibias_ps2 ibias_ps3 ibias_ps4
+ ibias_c2c ibias_cp ibias_vcm vbias vvar vmid vthr vdd vddl gnd

* ENABLE LEVELS
XMeni1 enb en gnd gnd sg13_lv_nmos w=0.5u l=0.13u               ; logic inverter on vddl
XMeni2 enb en vddl vddl sg13_lv_pmos w=1u l=0.13u               ; twice the nmos for mobility
XMshift1 enhb en gnd gnd sg13_lv_nmos w=1u l=0.13u              ; pull-down beats the cross pmos
XMshift2 enh enb gnd gnd sg13_lv_nmos w=1u l=0.13u              ; mirror of the other side
XMshift3 enhb enh vdd vdd sg13_lv_pmos w=0.3u l=0.13u           ; weak cross pair, no static current
XMshift4 enh enhb vdd vdd sg13_lv_pmos w=0.3u l=0.13u           ; weak cross pair, no static current

* BAND-GAP CORE
* The branch current is (VBE + (R2/R1) VT ln 8)/R2, the band-gap voltage over rppd.
XMcore1 a pg vdd vdd sg13_lv_pmos w=1u l=1u                     ; unit 5 uA, same finger as every output
XMcore2 b pg vdd vdd sg13_lv_pmos w=1u l=1u                     ; unit 5 uA, same finger as every output
XQcore1 a a gnd gnd npn13G2 Nx=1                                ; single emitter
XQcore2 e8 e8 gnd gnd npn13G2 Nx=8                              ; ratio 8 for VT ln 8
XRptat b e8 gnd rppd w=0.5u l=34.6u b=1                         ; sets the PTAT share
XRctat1 a gnd gnd rppd w=0.5u l=41.2u b=9                       ; sets the CTAT share
XRctat2 b gnd gnd rppd w=0.5u l=41.2u b=9                       ; equal to the other side

* ERROR AMPLIFIER
* The pair is skewed by one finger in five, about 7 mV of offset that pulls pg down whenever a and b
* are equal. Without it the amplifier's own offset holds a second state with both diodes nearly off.
XMamp1 d1 b tail gnd sg13_lv_nmos w=8u l=2u ng=4                ; gm/id near 20, long against flicker
XMamp2 pg a tail gnd sg13_lv_nmos w=10u l=2u ng=5               ; one finger more than its twin
XMamp3 d1 d1 vdd vdd sg13_lv_pmos w=4u l=4u                     ; load, its mismatch counts eightfold
XMamp4 pg d1 vdd vdd sg13_lv_pmos w=4u l=4u                     ; load, its mismatch counts eightfold
XMamp5 tail nb gnd gnd sg13_lv_nmos w=1u l=2u                   ; unit 5 uA tail

* UNIT SINK LINE
XMsink0 nb pg vdd vdd sg13_lv_pmos w=1u l=1u                    ; unit feed
XMsink1 nb nb gnd gnd sg13_lv_nmos w=1u l=2u                    ; diode, long for matching

* START-UP
* A weak pull-up holds the kick on until the core node a passes an nmos threshold.
XMstart1 st a gnd gnd sg13_lv_nmos w=1u l=1u                    ; senses the core
XMstart2 st enhb vdd vdd sg13_lv_pmos w=0.3u l=10u              ; weak pull-up, long
XMstart3 pg st gnd gnd sg13_lv_nmos w=0.3u l=1u                 ; kick, weak beside the amplifier
XMstart4 st enb gnd gnd sg13_lv_nmos w=0.3u l=0.13u             ; holds the kick off when disabled

* POWER DOWN
XMoff1 pg enh vdd vdd sg13_lv_pmos w=0.5u l=0.13u               ; mirrors off when en is low
XMoff2 nb enb gnd gnd sg13_lv_nmos w=0.5u l=0.13u               ; sinks off when en is low
XMoff3 nl en vddl vddl sg13_lv_pmos w=0.5u l=0.13u              ; vddl mirrors off when en is low
XMoff4 vbias enb gnd gnd sg13_lv_nmos w=40u l=0.13u             ; vbias to ground when off, empties 50 pF in about 10 ns
XMoff6 quiet_gate enb gnd gnd sg13_lv_nmos w=0.5u l=0.13u       ; quiet sinks off when en is low
XMoff7 quiet_vco enh vdd vdd sg13_lv_pmos w=0.5u l=0.13u        ; vco mirror off when en is low

* START TIMER
* The filters below are bypassed for the first 0.9 to 1.4 us after en rises, while every line settles,
* and then left to their long time constants. The timer is an RC from vdd, so it runs before the core
* has started.
XMtime_top time_top enhb vdd vdd sg13_lv_pmos w=1u l=0.13u         ; timer supply while enabled
XRtime time_top time gnd rppd w=0.5u l=48.6u b=9                    ; 250 kOhm
XCtime time gnd cap_cmim w=78.7u l=78.7u                             ; 9.3 pF, 2.3 us
XMtime_reset time enb gnd gnd sg13_lv_nmos w=0.5u l=0.13u          ; empties the timer when disabled
XMtime_n1 settle time gnd gnd sg13_lv_nmos w=0.5u l=1u             ; long against crossover current on the slow ramp
XMtime_p1 settle time vdd vdd sg13_lv_pmos w=0.5u l=1u
XMtime_n2 run settle gnd gnd sg13_lv_nmos w=0.5u l=0.13u
XMtime_p2 run settle vdd vdd sg13_lv_pmos w=1u l=0.13u

* QUIET LINE
* The band-gap core's noise on pg reaches the vco through its tail mirror and vbias, where the loop no
* longer suppresses it. A sink line of its own carries pg through a low-pass near 27 kHz to the vbias
* sinks and to a separate mirror for the vco. The filter is kept off pg itself, because any load there
* holds back the start-up kick.
XMquiet_feed quiet pg vdd vdd sg13_lv_pmos w=8u l=1u ng=8      ; eight units, 40 uA charge the filter quickly
XMquiet_diode quiet quiet gnd gnd sg13_lv_nmos w=8u l=2u ng=8   ; eight sink units
XRquiet quiet quiet_gate gnd rppd w=0.5u l=97.8u b=9            ; 500 kOhm
XMquiet_fast quiet settle quiet_gate gnd sg13_lv_nmos w=2u l=0.13u ; bypass while the timer runs
XCquiet quiet_gate gnd cap_cmim w=89.4u l=89.4u                 ; 12 pF, 6 us
* The folded copy tracks process less well than the core outputs. It is sized to match them at ss_hot,
* where the amplitude floor is tightest, and runs 3% high at tt and 7% high at ff_cold.
XMquiet_sink quiet_vco quiet_gate gnd gnd sg13_lv_nmos w=9.95u l=2u ng=10 ; ten sink units, trimmed to meet the core outputs at ss_hot
XMquiet_mirror quiet_vco quiet_vco vdd vdd sg13_lv_pmos w=20u l=4u ng=10  ; diode for the vco output, long against flicker

* The vco mirror's gate takes a second low-pass, which also holds the noise of the folded copy.
XRhold quiet_vco quiet_hold gnd rppd w=0.5u l=97.8u b=9          ; 500 kOhm
XMhold_fast quiet_hold run quiet_vco quiet_vco sg13_lv_pmos w=8u l=0.13u ; bypass while the timer runs, bulk on its source for the low node
XChold quiet_hold vdd cap_cmim w=81.6u l=81.6u                   ; 10 pF to vdd, 5 us

* OUTPUTS FROM VDD
XMout1 ibias_vco quiet_hold vdd vdd sg13_lv_pmos w=20u l=4u ng=10 ; equal to its diode, 50 uA
XMout2 ibias_pd pg vdd vdd sg13_lv_pmos w=10u l=1u ng=10        ; ten units, 50 uA
XMout3 ibias_qd pg vdd vdd sg13_lv_pmos w=10u l=1u ng=10        ; ten units, 50 uA
XMout4 ibias_bufi pg vdd vdd sg13_lv_pmos w=10u l=1u ng=10      ; ten units, 50 uA
XMout5 ibias_bufq pg vdd vdd sg13_lv_pmos w=10u l=1u ng=10      ; ten units, 50 uA
XMout6 ibias_ps1 pg vdd vdd sg13_lv_pmos w=10u l=1u ng=10       ; ten units, 50 uA
XMout7 ibias_ps2 pg vdd vdd sg13_lv_pmos w=10u l=1u ng=10       ; ten units, 50 uA
XMout8 ibias_ps3 pg vdd vdd sg13_lv_pmos w=10u l=1u ng=10       ; ten units, 50 uA
XMout9 ibias_ps4 pg vdd vdd sg13_lv_pmos w=10u l=1u ng=10       ; ten units, 50 uA

* OUTPUTS FROM VDDL
XMlow0 nl nb gnd gnd sg13_lv_nmos w=1u l=2u                     ; unit copy to the vddl side
XMlow1 nl nl vddl vddl sg13_lv_pmos w=2.07u l=1u                ; diode, wide for headroom, 3.5% wider for the drain voltages at tt
XMout10 ibias_c2c nl vddl vddl sg13_lv_pmos w=20u l=1u ng=10    ; ten wide units, 50 uA
XMout11 ibias_cp nl vddl vddl sg13_lv_pmos w=20u l=1u ng=10     ; ten wide units, 50 uA
XMout12 ibias_vcm nl vddl vddl sg13_lv_pmos w=20u l=1u ng=10    ; ten wide units, 50 uA

* VARACTOR BIAS
* vvar sits 0.2 V under vdd, where a plain mirror output moves 3% with supply and corner. An nmos pair
* compares the divided vvar with a band-gap level and steers the whole current of the output mirror.
XMrefsrc vr pg vdd vdd sg13_lv_pmos w=10u l=1u ng=10           ; ten units, low impedance for the filter's start
XRref vr gnd gnd rppd w=0.5u l=39.8u b=0                        ; 1.0 V reference
XRref_filter vr vrf gnd rppd w=0.5u l=196.5u b=19                ; 2 MOhm
XMref_fast vr run vrf vdd sg13_lv_pmos w=2u l=0.13u             ; bypass while the timer runs
XCref vrf gnd cap_cmim w=57.7u l=57.7u                          ; 5 pF, 10 us
XMerrtail vt quiet_gate gnd gnd sg13_lv_nmos w=4u l=2u ng=4     ; four units from the quiet line, 20 uA against the pair's noise
XMerrref pv vrf vt gnd sg13_lv_nmos w=32u l=2u ng=16               ; weak inversion, long against flicker
XMerrfb db fb vt gnd sg13_lv_nmos w=32u l=2u ng=16                ; weak inversion, long against flicker
XMerrdummy db db vdd vdd sg13_lv_pmos w=80u l=2u ng=16           ; same drain voltage as pv
XMvarref pv pv vdd vdd sg13_lv_pmos w=80u l=2u ng=16             ; weak inversion, long against flicker
XMvar vvar pv vdd vdd sg13_lv_pmos w=80u l=2u ng=16             ; 10 uA, saturated at 0.12 V
* The boost doubles the output while the timer runs, because the output alone slews 21 pF too slowly.
XMvar_boost vvar boost_gate vdd vdd sg13_lv_pmos w=80u l=2u ng=16 ; copy of the output
XMboost_pass boost_gate run pv vdd sg13_lv_pmos w=1u l=0.13u      ; on while the timer runs
XMboost_off boost_gate settle vdd vdd sg13_lv_pmos w=1u l=0.13u   ; holds the boost off after it
XMoff5 pv enh vdd vdd sg13_lv_pmos w=0.5u l=0.13u               ; off when en is low
XRvartop vvar fb gnd rppd w=0.5u l=24.1u b=4                    ; divider to 1.0 V
XCvartop vvar fb cap_cmim w=57.7u l=57.7u                       ; 5 pF, shorts the divider's own noise above 0.7 MHz
XRvarbottom fb gnd gnd rppd w=0.5u l=81.8u b=4                  ; divider to 1.0 V
XCvar vvar gnd cap_cmim w=103u l=103u                           ; 16 pF, dominant pole

* VBIAS BELOW VDD
* Twenty unit sinks pull about 110 uA through an rppd drop from vdd, so vdd - vbias is the band-gap voltage
* times a resistor ratio and holds the core's base-collector limit and peak VCE off the supply.
XMdrop vbias quiet_gate gnd gnd sg13_lv_nmos w=20u l=2u ng=20  ; twenty units, 110 uA at a 1.1 V drain
XRdrop topv vbias gnd rppd w=2u l=27u b=0                       ; 3.6 kOhm, 0.39 V with the threshold divider beside it
XCdrop vbias vdd cap_cmim w=182.6u l=182.6u                     ; 50 pF to vdd, 0.8 MHz against the sinks' noise

* THRESHOLD TAP
XMthr topv enhb vdd vdd sg13_lv_pmos w=24u l=0.13u ng=4        ; switch, 8 mV at 114 uA
XRthr1 topv vthr gnd rppd w=0.5u l=59.5u b=1                    ; 0.61 of vdd - vbias
XRthr2 vthr vbias gnd rppd w=0.5u l=76.5u b=0                   ; 0.39 of vdd - vbias, the detector's ratio that keeps 150 mV at 105 C
XCthr vthr gnd cap_cmim w=18u l=18u                             ; 0.5 pF against supply steps

* MID-RAIL
XMmid topm enb vddl vddl sg13_lv_pmos w=4u l=0.13u              ; switch, small against the divider
XRmid1 topm vmid gnd rppd w=0.5u l=38.1u b=0                    ; upper half less the switch
XRmid2 vmid gnd gnd rppd w=0.5u l=39.1u b=0                     ; lower half
XCmid vmid gnd cap_cmim w=52u l=52u                             ; 4 pF, feeds the hold switch

* WIRE LOAD
Cw1 ibias_vco gnd 20f                                           ; 200 um to vco
Cw2 ibias_pd gnd 20f                                            ; 200 um to peakdet
Cw3 ibias_qd gnd 30f                                            ; 300 um to quad_div2
Cw4 ibias_bufi gnd 30f                                          ; 300 um to lo_buf
Cw5 ibias_bufq gnd 30f                                          ; 300 um to lo_buf
Cw6 ibias_ps1 gnd 20f                                           ; 200 um to presc23
Cw7 ibias_ps2 gnd 20f                                           ; 200 um to presc23
Cw8 ibias_ps3 gnd 20f                                           ; 200 um to presc23
Cw9 ibias_ps4 gnd 20f                                           ; 200 um to presc23
Cw10 ibias_c2c gnd 20f                                          ; 200 um to cml2cmos
Cw11 ibias_cp gnd 30f                                           ; 300 um to cp
Cw12 ibias_vcm gnd 30f                                          ; 300 um to vcmon
Cw13 vbias gnd 20f                                              ; 200 um to vco and peakdet
Cw14 vvar gnd 20f                                               ; 200 um to vco
Cw15 vmid gnd 30f                                               ; 300 um to lpf
Cw16 vthr gnd 20f                                               ; 200 um to peakdet

.ends
