.subckt cp up upb dn dnb out ibias en cp_code0 cp_code1 vddl gnd

* ENABLE
* en hands the fingers' current from the output cascodes to a pair of idle cascodes into the dump
* node, because a header or footer does not fit in the 0.3 V left at ss_hot. The fingers then never
* leave saturation, which would kick pbias and ibias through their gates. Each cascode gate has a
* diode of its own whose current en switches, so the shared bias lines see no kick either.
XMe1 enable_n en vddl vddl sg13_lv_pmos w=0.84u l=0.13u        ; logic level only
XMe2 enable_n en gnd gnd sg13_lv_nmos w=0.42u l=0.13u
XMe3 ncas_feed enable_n ncas_on vddl sg13_lv_pmos w=2u l=0.13u ; diode current on with en
XMe4 ncas_on enable_n gnd gnd sg13_lv_nmos w=1u l=0.13u        ; holds the sink cascode off
XMe5 pcas_feed en pcas_on gnd sg13_lv_nmos w=1u l=0.13u
XMe6 pcas_on en vddl vddl sg13_lv_pmos w=1u l=0.13u            ; holds the source cascode off
XMe7 ncas_idle_feed en ncas_idle vddl sg13_lv_pmos w=2u l=0.13u ; diode current on without en
XMe8 ncas_idle en gnd gnd sg13_lv_nmos w=1u l=0.13u
XMe9 pcas_idle_feed enable_n pcas_idle gnd sg13_lv_nmos w=1u l=0.13u
XMe10 pcas_idle enable_n vddl vddl sg13_lv_pmos w=1u l=0.13u

* A disabled diode's feed is steered to the rail, so the feed stays in saturation.
XMe11 vddl enable_n pcas_feed gnd sg13_lv_nmos w=1u l=0.13u
XMe12 vddl en pcas_idle_feed gnd sg13_lv_nmos w=1u l=0.13u
XMe13 gnd en ncas_feed vddl sg13_lv_pmos w=2u l=0.13u
XMe14 gnd enable_n ncas_idle_feed vddl sg13_lv_pmos w=2u l=0.13u

* CURRENT STEP
* cp_code connects the gates of the step fingers to their bias lines, or ties them to the rail.
XMc1a code0_n cp_code0 vddl vddl sg13_lv_pmos w=0.84u l=0.13u   ; logic level only
XMc1b code0_n cp_code0 gnd gnd sg13_lv_nmos w=0.42u l=0.13u
XMc2a code1_n cp_code1 vddl vddl sg13_lv_pmos w=0.84u l=0.13u
XMc2b code1_n cp_code1 gnd gnd sg13_lv_nmos w=0.42u l=0.13u
XMc3a ibias cp_code0 sink_gate0 gnd sg13_lv_nmos w=1u l=0.13u       ; gate line only, no DC current
XMc3b ibias code0_n sink_gate0 vddl sg13_lv_pmos w=1u l=0.13u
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
* Both references are cascoded like the pump, so the fingers copy them at the same drain voltage.
XMb1 ibias_tail ibias gnd gnd sg13_lv_nmos w=49u l=0.5u ng=7       ; 50 uA, 7 um fingers as the sinks
XMb1c ibias ncas ibias_tail gnd sg13_lv_nmos w=20u l=0.13u ng=5    ; cascode at the sink cascode's density
XMb2 pbias_tail ibias gnd gnd sg13_lv_nmos w=47u l=0.5u ng=7       ; 4% short of XMb1 for its cascode's higher drain
XMb2c pbias ncas pbias_tail gnd sg13_lv_nmos w=20u l=0.13u ng=5
XMb3 pbias_source pbias vddl vddl sg13_lv_pmos w=144u l=0.5u ng=10 ; 14.4 um fingers as the sources
XMb3c pbias pcas pbias_source vddl sg13_lv_pmos w=25u l=0.13u ng=5 ; cascode at the source cascode's density

* CASCODE GATES
* Each gate sits a cascode VGS plus 0.15 to 0.2 V from its rail, from a diode in strong inversion.
* ncas takes its current from the pcas diode and not from pbias, whose reference is cascoded on
* ncas, so the bias has no state with every current off.
XMq3 pcas ibias gnd gnd sg13_lv_nmos w=14u l=0.5u ng=2              ; 14 uA
XMq4 pcas pcas vddl vddl sg13_lv_pmos w=5.8u l=1u                   ; vddl - 0.66 V at 14 uA
XMq1 ncas pcas vddl vddl sg13_lv_pmos w=5.8u l=1u                   ; 14 uA
XMq2 ncas ncas gnd gnd sg13_lv_nmos w=0.8u l=1u                     ; 0.71 V at 14 uA
XMq5 pcas_feed ibias gnd gnd sg13_lv_nmos w=14u l=0.5u ng=2         ; 14 uA
XMq6 pcas_on pcas_on vddl vddl sg13_lv_pmos w=5.8u l=1u             ; as XMq4, for the output cascode only
XMq7 ncas_feed pcas vddl vddl sg13_lv_pmos w=5.8u l=1u              ; 14 uA
XMq8 ncas_on ncas_on gnd gnd sg13_lv_nmos w=0.8u l=1u               ; as XMq2, for the output cascode only
XMq9 pcas_idle_feed ibias gnd gnd sg13_lv_nmos w=14u l=0.5u ng=2
XMq10 pcas_idle pcas_idle vddl vddl sg13_lv_pmos w=5.8u l=1u
XMq11 ncas_idle_feed pcas vddl vddl sg13_lv_pmos w=5.8u l=1u
XMq12 ncas_idle ncas_idle gnd gnd sg13_lv_nmos w=0.8u l=1u
XCq1 ncas gnd cap_cmim w=36.5u l=36.5u                              ; 2 pF, holds the references' cascodes
XCq2 pcas vddl cap_cmim w=36.5u l=36.5u                             ; 2 pF

* DOWN CURRENT
* The fixed sinks come in steps of 21 uA, 0.7 of an up step, three 7 um fingers a step.
* Each switch has its drain on the common node, because the kit gives an even finger count's drain
* the shared inner diffusions. With the cascode's drain this keeps the node's junctions smallest.
XMn1 sink_tail ibias gnd gnd sg13_lv_nmos w=63u l=0.5u ng=9        ; three steps, gm/id 17 at ss_hot
XMn1s0 sink_tail sink_gate0 gnd gnd sg13_lv_nmos w=21u l=0.5u ng=3 ; one step for cp_code0
XMn1s1 sink_tail sink_gate1 gnd gnd sg13_lv_nmos w=42u l=0.5u ng=6 ; two steps for cp_code1
XMn2 sink ncas_on sink_tail gnd sg13_lv_nmos w=48u l=0.13u ng=12   ; gm/id 17 at 120 uA, pins sink_tail
XMn2i dump ncas_idle sink_tail gnd sg13_lv_nmos w=48u l=0.13u ng=12 ; carries the sinks while en is low
XMn3 sink dn out gnd sg13_lv_nmos w=12u l=0.13u ng=6               ; 20 mV at 120 uA and vctrl 0.3 V
XMn4 sink dnb dump gnd sg13_lv_nmos w=12u l=0.13u ng=6             ; steers into the dump node
XMn5 out dnb out gnd sg13_lv_nmos w=6u l=0.13u ng=3                ; half-size dummy, takes the channel charge of XMn3

* UP CURRENT
* Each step of 30 uA is six 14.4 um fingers against the ten of the 50 uA reference. The switches'
* drains face the common node, as on the down side.
XMp1 source_tail pbias vddl vddl sg13_lv_pmos w=259.2u l=0.5u ng=18 ; three steps, gm/id 17 at ss_hot
XMp1s0 source_tail source_gate0 vddl vddl sg13_lv_pmos w=86.4u l=0.5u ng=6 ; one step for cp_code0
XMp1s1 source_tail source_gate1 vddl vddl sg13_lv_pmos w=172.8u l=0.5u ng=12 ; two steps for cp_code1
XMp2 source pcas_on source_tail vddl sg13_lv_pmos w=60u l=0.13u ng=12 ; gm/id 15 at 120 uA, pins source_tail
XMp2i dump pcas_idle source_tail vddl sg13_lv_pmos w=60u l=0.13u ng=12 ; carries the sources while en is low
XMp4 source upb out vddl sg13_lv_pmos w=24u l=0.13u ng=6            ; 26 mV at 120 uA and vddl - 0.3 V
XMp5 source up_late dump vddl sg13_lv_pmos w=24u l=0.13u ng=6       ; steers into the dump node
XMp6 out up out vddl sg13_lv_pmos w=12u l=0.13u ng=3                ; half-size dummy, takes the channel charge of XMp4

* up leads upb, so the dump switch would turn off before the output switch turns on, and the
* source's drain would charge in the gap and then empty into the output. The resistor delays the
* dump switch by the lag. Do not drive it from an inverter off upb instead. That tracks the lag,
* but the dump switch then turns off with the output switch on and back on with it off, which
* moves its channel charge into the output every cycle.
XRp up up_late gnd rppd w=0.5u l=1.55u b=0                          ; 0.81 kOhm

* TRIM SINKS
* The trim sinks take 0.3 of the down current at low gm/id, which keeps the replica loop slow.
XMt1 sink_tail ntrim gnd gnd sg13_lv_nmos w=2.7u l=2u               ; 27 uA beside the three base steps
XMt1s0 sink_tail trim_gate0 gnd gnd sg13_lv_nmos w=0.9u l=2u        ; one step for cp_code0
XMt1s1 sink_tail trim_gate1 gnd gnd sg13_lv_nmos w=1.8u l=2u        ; two steps for cp_code1
XMt2 replica_sink_tail ntrim gnd gnd sg13_lv_nmos w=0.9u l=2u       ; a third of the trim sink
XMt2s0 replica_sink_tail trim_gate0 gnd gnd sg13_lv_nmos w=0.3u l=2u
XMt2s1 replica_sink_tail trim_gate1 gnd gnd sg13_lv_nmos w=0.6u l=2u

* REPLICA BRANCH
* A third of each side, always on, into the replica node. Its cascodes take the bias lines before
* the enable, so the trim holds while the pump is off.
XMr1 replica_sink_tail ibias gnd gnd sg13_lv_nmos w=21u l=0.5u ng=3
XMr1s0 replica_sink_tail sink_gate0 gnd gnd sg13_lv_nmos w=7u l=0.5u ng=1
XMr1s1 replica_sink_tail sink_gate1 gnd gnd sg13_lv_nmos w=14u l=0.5u ng=2
XMr2 replica_sink ncas replica_sink_tail gnd sg13_lv_nmos w=16u l=0.13u ng=4
XMr3 replica_source_tail pbias vddl vddl sg13_lv_pmos w=86.4u l=0.5u ng=6
XMr3s0 replica_source_tail source_gate0 vddl vddl sg13_lv_pmos w=28.8u l=0.5u ng=2
XMr3s1 replica_source_tail source_gate1 vddl vddl sg13_lv_pmos w=57.6u l=0.5u ng=4
XMr4 replica_source pcas replica_source_tail vddl sg13_lv_pmos w=20u l=0.13u ng=4
XMr5 replica vddl replica_sink gnd sg13_lv_nmos w=4u l=0.13u ng=2     ; a third of the down switch, always on
XMr6 replica gnd replica_source vddl sg13_lv_pmos w=8u l=0.13u ng=2   ; a third of the up switch, always on

* REPLICA AMPLIFIER
* Two complementary input pairs share the output, so one of them works at each end of the window.
XMa1 amp_ntail ibias gnd gnd sg13_lv_nmos w=1u l=0.5u            ; 1 uA tail
XMa2 amp_nload replica amp_ntail gnd sg13_lv_nmos w=2u l=0.5u    ; weak inversion, low gm on purpose
XMa3 ntrim out amp_ntail gnd sg13_lv_nmos w=2u l=0.5u
XMa4 amp_nload amp_nload vddl vddl sg13_lv_pmos w=1u l=1u        ; mirror load
XMa5 ntrim amp_nload vddl vddl sg13_lv_pmos w=1u l=1u
XMa6 amp_ptail pbias vddl vddl sg13_lv_pmos w=2.88u l=0.5u       ; 1 uA tail
XMa7 amp_pload replica amp_ptail vddl sg13_lv_pmos w=2u l=0.5u   ; weak inversion, low gm on purpose
XMa8 ntrim out amp_ptail vddl sg13_lv_pmos w=2u l=0.5u
XMa9 amp_pload amp_pload gnd gnd sg13_lv_nmos w=0.5u l=1u        ; mirror load
XMa10 ntrim amp_pload gnd gnd sg13_lv_nmos w=0.5u l=1u

* COMPENSATION
* The replica node is an integrator, so the amplifier's pole needs a zero from the series resistor.
XRz ntrim trim_zero gnd rppd w=0.5u l=69u b=0                    ; 36 kOhm, loop crossover near 9 MHz
XCc trim_zero gnd cap_cmim w=35u l=35u                           ; 1.9 pF, zero at a quarter of the crossover
XCr replica gnd cap_cmim w=36.5u l=36.5u                         ; 2 pF, sets the replica integrator

* DUMP FOLLOWER
* Two complementary pairs in unity gain hold the dump node at the output's voltage, so the switches'
* common node does not move when the current is steered. Each pair can sink or source its whole
* tail. The input devices are small on purpose. Their gate charge follows the output after every
* pulse and is counted in the next reference cycle.
XMd1 follow_ntail ibias gnd gnd sg13_lv_nmos w=70u l=0.5u ng=10      ; 75 uA tail
XMd2 follow_nload out follow_ntail gnd sg13_lv_nmos w=3u l=0.5u ng=4 ; about 10 fF on the output
XMd3 dump dump follow_ntail gnd sg13_lv_nmos w=3u l=0.5u ng=4
XMd4 follow_nload follow_nload vddl vddl sg13_lv_pmos w=24u l=1u ng=4 ; long, so the idle half adds little offset
XMd5 dump follow_nload vddl vddl sg13_lv_pmos w=24u l=1u ng=4
XMd6 follow_ptail pbias vddl vddl sg13_lv_pmos w=216u l=0.5u ng=15   ; 75 uA tail
XMd7 follow_pload out follow_ptail vddl sg13_lv_pmos w=6u l=0.5u ng=8 ; about 20 fF on the output
XMd8 dump dump follow_ptail vddl sg13_lv_pmos w=6u l=0.5u ng=8
XMd9 follow_pload follow_pload gnd gnd sg13_lv_nmos w=12u l=1u ng=2 ; long, so the idle half adds little offset
XMd10 dump follow_pload gnd gnd sg13_lv_nmos w=12u l=1u ng=2
XCd dump gnd cap_cmim w=18.25u l=18.25u                          ; 0.5 pF, the follower settles in a cycle or two after a long dn state

* WIRE LOAD
Cw1 out gnd 10f    ; 100 um to the filter

.ends
