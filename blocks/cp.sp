.subckt cp up upb dn dnb out ibias en cp_code0 cp_code1 vddl gnd

* ENABLE
XMe1 enable_n en vddl vddl sg13_lv_pmos w=0.84u l=0.13u        ; logic level only
XMe2 enable_n en gnd gnd sg13_lv_nmos w=0.42u l=0.13u          ; logic level only
XMe3 ibias enable_n gnd gnd sg13_lv_nmos w=2u l=0.13u          ; sinks ibias when off, 0.1 V at 50 uA
XMe4 pbias en vddl vddl sg13_lv_pmos w=2u l=0.13u              ; turns the fixed sources off
XMe5 ntrim enable_n gnd gnd sg13_lv_nmos w=1u l=0.13u          ; turns the trim sinks off
XMe6 ncas enable_n gnd gnd sg13_lv_nmos w=1u l=0.13u           ; turns the sink cascodes off

* CURRENT STEP
* cp_code connects the gates of the step fingers to their bias lines, or ties them to the rail.
XMc1a code0_n cp_code0 vddl vddl sg13_lv_pmos w=0.84u l=0.13u   ; logic level only
XMc1b code0_n cp_code0 gnd gnd sg13_lv_nmos w=0.42u l=0.13u     ; logic level only
XMc2a code1_n cp_code1 vddl vddl sg13_lv_pmos w=0.84u l=0.13u   ; logic level only
XMc2b code1_n cp_code1 gnd gnd sg13_lv_nmos w=0.42u l=0.13u     ; logic level only
XMc3a ibias cp_code0 sink_gate0 gnd sg13_lv_nmos w=1u l=0.13u       ; gate line only, no DC current
XMc3b ibias code0_n sink_gate0 vddl sg13_lv_pmos w=1u l=0.13u       ; gate line only, no DC current
XMc3c sink_gate0 code0_n gnd gnd sg13_lv_nmos w=0.5u l=0.13u        ; holds the step off
XMc4a ibias cp_code1 sink_gate1 gnd sg13_lv_nmos w=1u l=0.13u
XMc4b ibias code1_n sink_gate1 vddl sg13_lv_pmos w=1u l=0.13u
XMc4c sink_gate1 code1_n gnd gnd sg13_lv_nmos w=0.5u l=0.13u
XMc5a pbias cp_code0 source_gate0 gnd sg13_lv_nmos w=1u l=0.13u
XMc5b pbias code0_n source_gate0 vddl sg13_lv_pmos w=1u l=0.13u
XMc5c source_gate0 cp_code0 vddl vddl sg13_lv_pmos w=0.5u l=0.13u   ; holds the step off
XMc6a pbias cp_code1 source_gate1 gnd sg13_lv_nmos w=1u l=0.13u
XMc6b pbias code1_n source_gate1 vddl sg13_lv_pmos w=1u l=0.13u
XMc6c source_gate1 cp_code1 vddl vddl sg13_lv_pmos w=0.5u l=0.13u
XMc7a ntrim cp_code0 trim_gate0 gnd sg13_lv_nmos w=1u l=0.13u
XMc7b ntrim code0_n trim_gate0 vddl sg13_lv_pmos w=1u l=0.13u
XMc7c trim_gate0 code0_n gnd gnd sg13_lv_nmos w=0.5u l=0.13u
XMc8a ntrim cp_code1 trim_gate1 gnd sg13_lv_nmos w=1u l=0.13u
XMc8b ntrim code1_n trim_gate1 vddl sg13_lv_pmos w=1u l=0.13u
XMc8c trim_gate1 code1_n gnd gnd sg13_lv_nmos w=0.5u l=0.13u

* BIAS
XMb1 ibias ibias gnd gnd sg13_lv_nmos w=18.5u l=0.5u ng=4      ; gm/id 16 at 50 uA
XMb2 pbias ibias gnd gnd sg13_lv_nmos w=8u l=0.5u ng=2         ; 25 uA reference of the up sources
XMb3 pbias pbias vddl vddl sg13_lv_pmos w=18u l=0.5u ng=5      ; 3.6 um fingers as the sources
XMb4 ncas pbias vddl vddl sg13_lv_pmos w=12u l=0.5u ng=2       ; 15 uA into the cascode diode
XMb5 ncas ncas gnd gnd sg13_lv_nmos w=0.6u l=1u               ; VGS of the cascode plus 0.17 V
XMb6 pcas ibias gnd gnd sg13_lv_nmos w=5u l=0.5u ng=1          ; 12.5 uA from the cascode diode
XMb7 pcas pcas vddl vddl sg13_lv_pmos w=3.45u l=1u             ; VSG of the cascode plus 0.17 V

* DOWN CURRENT
* The fixed sinks come in steps of 24 uA, 0.8 of an up step, in 3.4 um fingers.
XMn1 sink_tail ibias gnd gnd sg13_lv_nmos w=30.6u l=0.5u ng=9  ; three steps, 0.8 of the up current at its low VDS
XMn1s0 sink_tail sink_gate0 gnd gnd sg13_lv_nmos w=10.2u l=0.5u ng=3 ; one step for cp_code0
XMn1s1 sink_tail sink_gate1 gnd gnd sg13_lv_nmos w=20.4u l=0.5u ng=6 ; two steps for cp_code1
XMn2 sink ncas sink_tail gnd sg13_lv_nmos w=54u l=0.13u ng=12  ; gm/id 18 keeps 0.15 V headroom
XMn3 out dn sink gnd sg13_lv_nmos w=12u l=0.13u ng=6           ; 70 mV drop at 150 uA with body effect
XMn4 replica dnb sink gnd sg13_lv_nmos w=12u l=0.13u ng=6      ; steers into the replica node

* UP CURRENT
* Each step of 30 uA is six fingers against the five of the 25 uA reference.
XMp1 source_tail pbias vddl vddl sg13_lv_pmos w=64.8u l=0.5u ng=18 ; three steps, 90 uA
XMp1s0 source_tail source_gate0 vddl vddl sg13_lv_pmos w=21.6u l=0.5u ng=6 ; one step for cp_code0
XMp1s1 source_tail source_gate1 vddl vddl sg13_lv_pmos w=43.2u l=0.5u ng=12 ; two steps for cp_code1
XMp3 source pcas source_tail vddl sg13_lv_pmos w=97.5u l=0.13u ng=15 ; gm/id 18 keeps 0.15 V headroom
XMp4 out upb source vddl sg13_lv_pmos w=24u l=0.13u ng=6           ; 70 mV drop at 150 uA with body effect
XMp5 replica up source vddl sg13_lv_pmos w=24u l=0.13u ng=6        ; steers into the replica node

* TRIM SINKS
* The trim sinks take a fifth of the down current at low gm/id, which keeps the replica loop slow.
XMt1 sink_tail ntrim gnd gnd sg13_lv_nmos w=1.8u l=2u              ; 18 uA at 0.64 V, mid of the amplifier swing
XMt1s0 sink_tail trim_gate0 gnd gnd sg13_lv_nmos w=0.6u l=2u       ; one step for cp_code0
XMt1s1 sink_tail trim_gate1 gnd gnd sg13_lv_nmos w=1.2u l=2u       ; two steps for cp_code1
XMt2 replica_sink_tail ntrim gnd gnd sg13_lv_nmos w=0.6u l=2u      ; a third of the trim sink
XMt2s0 replica_sink_tail trim_gate0 gnd gnd sg13_lv_nmos w=0.2u l=2u
XMt2s1 replica_sink_tail trim_gate1 gnd gnd sg13_lv_nmos w=0.4u l=2u

* REPLICA BRANCH
XMr1 replica_sink_tail ibias gnd gnd sg13_lv_nmos w=10.2u l=0.5u ng=3 ; a third of the fixed sinks
XMr1s0 replica_sink_tail sink_gate0 gnd gnd sg13_lv_nmos w=3.4u l=0.5u ng=1
XMr1s1 replica_sink_tail sink_gate1 gnd gnd sg13_lv_nmos w=6.8u l=0.5u ng=2
XMr2 replica_sink ncas replica_sink_tail gnd sg13_lv_nmos w=18u l=0.13u ng=4 ; a third of the sink cascode
XMr3 replica_source_tail pbias vddl vddl sg13_lv_pmos w=21.6u l=0.5u ng=6 ; a third of the up sources
XMr3s0 replica_source_tail source_gate0 vddl vddl sg13_lv_pmos w=7.2u l=0.5u ng=2
XMr3s1 replica_source_tail source_gate1 vddl vddl sg13_lv_pmos w=14.4u l=0.5u ng=4
XMr4 replica_source pcas replica_source_tail vddl sg13_lv_pmos w=32.5u l=0.13u ng=5 ; a third of the source cascode
XMr5 replica vddl replica_sink gnd sg13_lv_nmos w=4u l=0.13u ng=2 ; a third of the down switch, always on
XMr6 replica gnd replica_source vddl sg13_lv_pmos w=8u l=0.13u ng=2 ; a third of the up switch, always on

* REPLICA AMPLIFIER
* Two complementary input pairs share the output, so one of them works at each end of the window.
XMa1 amp_ntail ibias gnd gnd sg13_lv_nmos w=0.4u l=0.5u          ; 1 uA tail
XMa2 amp_nload replica amp_ntail gnd sg13_lv_nmos w=2u l=0.5u    ; weak inversion, low gm on purpose
XMa3 ntrim out amp_ntail gnd sg13_lv_nmos w=2u l=0.5u            ; weak inversion, low gm on purpose
XMa4 amp_nload amp_nload vddl vddl sg13_lv_pmos w=1u l=1u        ; mirror load
XMa5 ntrim amp_nload vddl vddl sg13_lv_pmos w=1u l=1u            ; mirror load
XMa6 amp_ptail pbias vddl vddl sg13_lv_pmos w=0.7u l=0.5u        ; 1 uA tail
XMa7 amp_pload replica amp_ptail vddl sg13_lv_pmos w=2u l=0.5u   ; weak inversion, low gm on purpose
XMa8 ntrim out amp_ptail vddl sg13_lv_pmos w=2u l=0.5u           ; weak inversion, low gm on purpose
XMa9 amp_pload amp_pload gnd gnd sg13_lv_nmos w=0.5u l=1u        ; mirror load
XMa10 ntrim amp_pload gnd gnd sg13_lv_nmos w=0.5u l=1u           ; mirror load

* COMPENSATION
* The replica node is an integrator, so the amplifier's pole needs a zero from the series resistor.
XRz ntrim trim_zero gnd rppd w=0.5u l=69u b=0                    ; 36 kOhm, loop crossover near 9 MHz
XCc trim_zero gnd cap_cmim w=35u l=35u                           ; 1.9 pF, zero at a quarter of the crossover
XCr replica gnd cap_cmim w=36.5u l=36.5u                         ; 2 pF, holds the dump node steady

* WIRE LOAD
Cw1 out gnd 10f    ; 100 um to the filter

.ends
