.subckt cp up upb dn dnb out ibias en cp_code0 cp_code1 vddl gnd

* ENABLE
* en opens a header above the up sources and a footer under the down sinks. Bias, replica loop and
* follower keep running while en is low, so the trim and the dump node need no time to settle.
XMe1 enable_n en vddl vddl sg13_lv_pmos w=2u l=0.13u           ; drives the header's gate
XMe2 enable_n en gnd gnd sg13_lv_nmos w=1u l=0.13u
XMe3 source_supply enable_n vddl vddl sg13_lv_pmos w=48u l=0.13u ng=12 ; header, 5 mV at 120 uA
XMe4 sink_ground en gnd gnd sg13_lv_nmos w=24u l=0.13u ng=6    ; footer, 3.5 mV at 120 uA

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
* The diodes and the replica sit on always-on copies of the header and the footer at the same
* current density, so every copy sees the same drop.
XMb1 ibias ibias bias_ground gnd sg13_lv_nmos w=18.5u l=0.5u ng=4 ; gm/id 16 at 50 uA
XMb2 pbias ibias bias_ground gnd sg13_lv_nmos w=16u l=0.5u ng=4 ; 50 uA, so pbias recovers quickly from the header's kick
XMb3 pbias pbias bias_supply vddl sg13_lv_pmos w=36u l=0.5u ng=10 ; 3.6 um fingers as the sources
XMb4 bias_ground vddl gnd gnd sg13_lv_nmos w=20u l=0.13u ng=4  ; footer copy for 100 uA
XMb5 bias_supply gnd vddl vddl sg13_lv_pmos w=20u l=0.13u ng=4 ; header copy for 50 uA
XMb6 replica_ground vddl gnd gnd sg13_lv_nmos w=8u l=0.13u ng=2 ; footer copy for the replica's 40 uA
XMb7 replica_supply gnd vddl vddl sg13_lv_pmos w=16u l=0.13u ng=4 ; header copy for the replica's 40 uA

* DOWN CURRENT
* The fixed sinks come in steps of 21 uA, 0.7 of an up step, in 2.975 um fingers. They drive the
* switches without a cascode, so the sink keeps its current down to 0.3 V at the output.
XMn1 sink ibias sink_ground gnd sg13_lv_nmos w=26.775u l=0.5u ng=9 ; three steps, 0.7 of the up current
XMn1s0 sink sink_gate0 sink_ground gnd sg13_lv_nmos w=8.925u l=0.5u ng=3 ; one step for cp_code0
XMn1s1 sink sink_gate1 sink_ground gnd sg13_lv_nmos w=17.85u l=0.5u ng=6 ; two steps for cp_code1
XMn3 out dn sink gnd sg13_lv_nmos w=12u l=0.13u ng=6           ; 95 mV drop at 120 uA and vddl/2
XMn4 dump dnb sink gnd sg13_lv_nmos w=12u l=0.13u ng=6         ; steers into the dump node
XMn5 out dnb out gnd sg13_lv_nmos w=6u l=0.13u ng=3            ; half-size dummy, takes the channel charge of XMn3

* UP CURRENT
* Each step of 30 uA is six fingers against the ten of the 50 uA reference.
XMp1 source pbias source_supply vddl sg13_lv_pmos w=64.8u l=0.5u ng=18 ; three steps, 90 uA
XMp1s0 source source_gate0 source_supply vddl sg13_lv_pmos w=21.6u l=0.5u ng=6 ; one step for cp_code0
XMp1s1 source source_gate1 source_supply vddl sg13_lv_pmos w=43.2u l=0.5u ng=12 ; two steps for cp_code1
XMp4 out upb source vddl sg13_lv_pmos w=24u l=0.13u ng=6        ; 95 mV drop at 120 uA and vddl/2
XMp5 dump up_late source vddl sg13_lv_pmos w=24u l=0.13u ng=6   ; steers into the dump node
XMp6 out up out vddl sg13_lv_pmos w=12u l=0.13u ng=3            ; half-size dummy, takes the channel charge of XMp4

* up leads upb, so the dump switch would turn off before the output switch turns on, and the
* source's drain would charge in the gap and then empty into the output. The resistor delays the
* dump switch by the lag. Do not drive it from an inverter off upb instead. That tracks the lag,
* but the dump switch then turns off with the output switch on and back on with it off, which
* moves its channel charge into the output every cycle.
XRp up up_late gnd rppd w=0.5u l=1.55u b=0                       ; 0.81 kOhm, recovery in 2 cycles at every corner

* TRIM SINKS
* The trim sinks take 0.3 of the down current at low gm/id, which keeps the replica loop slow and
* leaves range for the sources' loss at vddl - 0.3 V.
XMt1 sink ntrim sink_ground gnd sg13_lv_nmos w=2.7u l=2u        ; 27 uA beside the three base steps
XMt1s0 sink trim_gate0 sink_ground gnd sg13_lv_nmos w=0.9u l=2u ; one step for cp_code0
XMt1s1 sink trim_gate1 sink_ground gnd sg13_lv_nmos w=1.8u l=2u ; two steps for cp_code1
XMt2 replica_sink ntrim replica_ground gnd sg13_lv_nmos w=0.9u l=2u ; a third of the trim sink
XMt2s0 replica_sink trim_gate0 replica_ground gnd sg13_lv_nmos w=0.3u l=2u
XMt2s1 replica_sink trim_gate1 replica_ground gnd sg13_lv_nmos w=0.6u l=2u

* REPLICA BRANCH
* A third of each side, always on, into the replica node. The steered currents go to the dump node.
XMr1 replica_sink ibias replica_ground gnd sg13_lv_nmos w=8.925u l=0.5u ng=3
XMr1s0 replica_sink sink_gate0 replica_ground gnd sg13_lv_nmos w=2.975u l=0.5u ng=1
XMr1s1 replica_sink sink_gate1 replica_ground gnd sg13_lv_nmos w=5.95u l=0.5u ng=2
XMr3 replica_source pbias replica_supply vddl sg13_lv_pmos w=21.6u l=0.5u ng=6
XMr3s0 replica_source source_gate0 replica_supply vddl sg13_lv_pmos w=7.2u l=0.5u ng=2
XMr3s1 replica_source source_gate1 replica_supply vddl sg13_lv_pmos w=14.4u l=0.5u ng=4
XMr5 replica vddl replica_sink gnd sg13_lv_nmos w=4u l=0.13u ng=2     ; a third of the down switch, always on
XMr6 replica gnd replica_source vddl sg13_lv_pmos w=8u l=0.13u ng=2   ; a third of the up switch, always on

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
XCr replica gnd cap_cmim w=36.5u l=36.5u                         ; 2 pF, sets the replica integrator

* DUMP FOLLOWER
* Two complementary pairs in unity gain hold the dump node at the output's voltage, so a source's
* drain does not move when its current is steered. Each pair can sink or source its whole tail.
* The input devices are small on purpose. Their gate charge follows the output after every pulse
* and is counted in the next reference cycle.
XMd1 follow_ntail ibias gnd gnd sg13_lv_nmos w=27.75u l=0.5u ng=6    ; 75 uA tail
XMd2 follow_nload out follow_ntail gnd sg13_lv_nmos w=3u l=0.5u ng=4 ; about 10 fF on the output
XMd3 dump dump follow_ntail gnd sg13_lv_nmos w=3u l=0.5u ng=4
XMd4 follow_nload follow_nload vddl vddl sg13_lv_pmos w=24u l=1u ng=4 ; long, so the idle half adds little offset
XMd5 dump follow_nload vddl vddl sg13_lv_pmos w=24u l=1u ng=4
XMd6 follow_ptail pbias vddl vddl sg13_lv_pmos w=54u l=0.5u ng=15    ; 75 uA tail
XMd7 follow_pload out follow_ptail vddl sg13_lv_pmos w=6u l=0.5u ng=8 ; about 20 fF on the output
XMd8 dump dump follow_ptail vddl sg13_lv_pmos w=6u l=0.5u ng=8
XMd9 follow_pload follow_pload gnd gnd sg13_lv_nmos w=12u l=1u ng=2 ; long, so the idle half adds little offset
XMd10 dump follow_pload gnd gnd sg13_lv_nmos w=12u l=1u ng=2
XCd dump gnd cap_cmim w=18.25u l=18.25u                          ; 0.5 pF, the follower settles in a cycle or two after a long dn state

* WIRE LOAD
Cw1 out gnd 10f    ; 100 um to the filter

.ends
