.subckt pfd ref fb up upb dn dnb far clr vddl gnd

* INPUT BUFFERS
* fb comes from cml2cmos with a 57 to 103 ps edge (20 to 80%) and ref with a sharp one. With the set
* stacks straight on the inputs that difference held the loop 33 ps off at ss_hot. Each input now
* sees a light inverter with a strong nmos, which trips early on a slow rising edge. The ref side's
* second pmos is weaker and holds up back by most of the rest, about 20 ps at ss_hot.
XMi1a ref_n ref vddl vddl sg13_lv_pmos w=1u l=0.13u          ; weak, only the rising edge is timed
XMi1b ref_n ref gnd gnd sg13_lv_nmos w=6u l=0.13u            ; trips at 0.45 to 0.50 V, 7 um on the source
XMi2a ref_in ref_n vddl vddl sg13_lv_pmos w=3.4u l=0.13u     ; balance against the fb side's 5 um
XMi2b ref_in ref_n gnd gnd sg13_lv_nmos w=1.5u l=0.13u       ; releases the set stack
XMi3a fb_n fb vddl vddl sg13_lv_pmos w=1u l=0.13u
XMi3b fb_n fb gnd gnd sg13_lv_nmos w=6u l=0.13u
XMi4a fb_in fb_n vddl vddl sg13_lv_pmos w=5u l=0.13u         ; drives the set stack and the arm precharge
XMi4b fb_in fb_n gnd gnd sg13_lv_nmos w=1.5u l=0.13u

* REFERENCE SIDE
* up_arm is charged while ref is low and up_fast is low, and is discharged by the clear stacks, so a
* ref edge sets up only once. Weak inverters hold up_arm and up_set_n while their drives are off.
XMu1a up_arm_s up_fast vddl vddl sg13_lv_pmos w=1.5u l=0.13u    ; recharges the arm's 25 um of gate within half a period
XMu1b up_arm ref_in up_arm_s vddl sg13_lv_pmos w=1.5u l=0.13u      ; recharges the arm's 25 um of gate within half a period
XMu2a up_arm_n up_arm vddl vddl sg13_lv_pmos w=0.3u l=0.13u     ; keeper inverter
XMu2b up_arm_n up_arm gnd gnd sg13_lv_nmos w=0.15u l=0.13u      ; keeper inverter
XMu2c up_arm up_arm_n vddl vddl sg13_lv_pmos w=0.15u l=0.5u     ; weak against the clear stacks
XMu2d up_arm up_arm_n gnd gnd sg13_lv_nmos w=0.15u l=0.5u       ; weak against the precharge
XMu3a up_set_n up_arm vddl vddl sg13_lv_pmos w=16u l=0.13u      ; ends the pulse, 30 um of drive load
XMu3b up_set_n ref_in up_set_s gnd sg13_lv_nmos w=9u l=0.13u       ; clock next to the output, two in series
XMu3c up_set_s up_arm gnd gnd sg13_lv_nmos w=9u l=0.13u         ; up_set_n at ground before the clear
XMu4a up_q up_set_n vddl vddl sg13_lv_pmos w=6.5u l=0.13u       ; fanout 3 into the upb driver and flag
XMu4b up_q up_set_n gnd gnd sg13_lv_nmos w=3u l=0.13u           ; fanout 3 into the upb driver and flag
XMu4c up_set_n up_q vddl vddl sg13_lv_pmos w=0.15u l=0.5u       ; weak keeper
XMu4d up_set_n up_q gnd gnd sg13_lv_nmos w=0.15u l=0.5u         ; weak keeper

* FEEDBACK SIDE
XMd1a dn_arm_s dn_fast vddl vddl sg13_lv_pmos w=1.5u l=0.13u
XMd1b dn_arm fb_in dn_arm_s vddl sg13_lv_pmos w=1.5u l=0.13u
XMd2a dn_arm_n dn_arm vddl vddl sg13_lv_pmos w=0.3u l=0.13u
XMd2b dn_arm_n dn_arm gnd gnd sg13_lv_nmos w=0.15u l=0.13u
XMd2c dn_arm dn_arm_n vddl vddl sg13_lv_pmos w=0.15u l=0.5u
XMd2d dn_arm dn_arm_n gnd gnd sg13_lv_nmos w=0.15u l=0.5u
XMd3a dn_set_n dn_arm vddl vddl sg13_lv_pmos w=16u l=0.13u
XMd3b dn_set_n fb_in dn_set_s gnd sg13_lv_nmos w=9u l=0.13u
XMd3c dn_set_s dn_arm gnd gnd sg13_lv_nmos w=9u l=0.13u
XMd4a dn_q dn_set_n vddl vddl sg13_lv_pmos w=6.5u l=0.13u
XMd4b dn_q dn_set_n gnd gnd sg13_lv_nmos w=3u l=0.13u
XMd4c dn_set_n dn_q vddl vddl sg13_lv_pmos w=0.15u l=0.5u
XMd4d dn_set_n dn_q gnd gnd sg13_lv_nmos w=0.15u l=0.5u

* RESET
* Each arm is cleared by its own stack of the two fast nodes, so the loop is an inverter, a stack and
* the set node's pull-up. The pulse can only be this short because the set nodes fall to ground well
* before the clear. A set node still falling when the clear comes ends its pulse early, and that
* shortening of the later side raises the charge slope near zero phase.
XMr1a up_fast up_set_n vddl vddl sg13_lv_pmos w=8u l=0.13u      ; rising edge starts the clear
XMr1b up_fast up_set_n gnd gnd sg13_lv_nmos w=1.4u l=0.13u      ; falls only after the pulse
XMr2a dn_fast dn_set_n vddl vddl sg13_lv_pmos w=8u l=0.13u
XMr2b dn_fast dn_set_n gnd gnd sg13_lv_nmos w=1.4u l=0.13u
XMr3a up_arm dn_fast up_clear gnd sg13_lv_nmos w=7u l=0.13u     ; own fast node at the bottom, the flatter charge near zero phase
XMr3b up_clear up_fast gnd gnd sg13_lv_nmos w=7u l=0.13u        ; own fast node at the bottom, the flatter charge near zero phase
XMr4a dn_arm up_fast dn_clear gnd sg13_lv_nmos w=7u l=0.13u
XMr4b dn_clear dn_fast gnd gnd sg13_lv_nmos w=7u l=0.13u

* PUMP DRIVERS
* Each drive is two stages from the set node, with an always-on pass gate in place of the first
* inverter of up and dn. Keep it at two, because a third stage at ss_hot swallows a share of the
* pulse that moves with the skew and makes the charge nonlinear near zero phase.
XMo1a up_pass vddl up_set_n gnd sg13_lv_nmos w=2.52u l=0.13u    ; delay of one inverter
XMo1b up_pass gnd up_set_n vddl sg13_lv_pmos w=5.04u l=0.13u    ; delay of one inverter
XMo2a up up_pass vddl vddl sg13_lv_pmos w=10u l=0.13u           ; drives the pump switch gates
XMo2b up up_pass gnd gnd sg13_lv_nmos w=5u l=0.13u              ; drives the pump switch gates
XMo3a upb up_q vddl vddl sg13_lv_pmos w=10u l=0.13u             ; drives the pump switch gates
XMo3b upb up_q gnd gnd sg13_lv_nmos w=7u l=0.13u                ; turns the up switch on as fast as up turns its twin off
XMo4a dn_pass vddl dn_set_n gnd sg13_lv_nmos w=2.52u l=0.13u
XMo4b dn_pass gnd dn_set_n vddl sg13_lv_pmos w=5.04u l=0.13u
XMo5a dn dn_pass vddl vddl sg13_lv_pmos w=10u l=0.13u
XMo5b dn dn_pass gnd gnd sg13_lv_nmos w=5u l=0.13u
XMo6a dnb dn_q vddl vddl sg13_lv_pmos w=10u l=0.13u
XMo6b dnb dn_q gnd gnd sg13_lv_nmos w=7u l=0.13u

* PULSE WIDTH DISCRIMINATOR
* either_n is low while up or dn is on. The slow chain delays it, and far is set only when
* both copies are low.
XMf1a either_s up_q vddl vddl sg13_lv_pmos w=1.68u l=0.13u      ; two in series
XMf1b either_n dn_q either_s vddl sg13_lv_pmos w=1.68u l=0.13u  ; two in series
XMf1c either_n up_q gnd gnd sg13_lv_nmos w=0.42u l=0.13u        ; minimum
XMf1d either_n dn_q gnd gnd sg13_lv_nmos w=0.42u l=0.13u        ; minimum
XMf2a slow1 either_n vddl vddl sg13_lv_pmos w=0.84u l=0.13u      ; far width about twice the pulse at zero phase
XMf2b slow1 either_n gnd gnd sg13_lv_nmos w=0.84u l=0.13u        ; far width about twice the pulse at zero phase
XMf3a slow2 slow1 vddl vddl sg13_lv_pmos w=0.84u l=0.13u         ; far width about twice the pulse at zero phase
XMf3b slow2 slow1 gnd gnd sg13_lv_nmos w=0.84u l=0.13u           ; far width about twice the pulse at zero phase
XMf4a slow3 slow2 vddl vddl sg13_lv_pmos w=0.84u l=0.13u         ; far width about twice the pulse at zero phase
XMf4b slow3 slow2 gnd gnd sg13_lv_nmos w=0.84u l=0.13u           ; far width about twice the pulse at zero phase
XMf5a either_late_n slow3 vddl vddl sg13_lv_pmos w=0.84u l=0.13u ; far width about twice the pulse at zero phase
XMf5b either_late_n slow3 gnd gnd sg13_lv_nmos w=0.84u l=0.13u   ; far width about twice the pulse at zero phase
XMf6a too_long_s either_n vddl vddl sg13_lv_pmos w=1.68u l=0.13u ; two in series
XMf6b too_long either_late_n too_long_s vddl sg13_lv_pmos w=1.68u l=0.13u ; two in series
XMf6c too_long either_n gnd gnd sg13_lv_nmos w=0.42u l=0.13u    ; minimum
XMf6d too_long either_late_n gnd gnd sg13_lv_nmos w=0.42u l=0.13u ; minimum

* FLAG LATCH
* Clear wins while clr is high. A set that is still present when clr falls sets far again.
XMl1a flag_s clr vddl vddl sg13_lv_pmos w=1.68u l=0.13u         ; two in series
XMl1b flag flag_n flag_s vddl sg13_lv_pmos w=1.68u l=0.13u      ; two in series
XMl1c flag clr gnd gnd sg13_lv_nmos w=0.42u l=0.13u             ; minimum
XMl1d flag flag_n gnd gnd sg13_lv_nmos w=0.42u l=0.13u          ; minimum
XMl2a flag_n_s too_long vddl vddl sg13_lv_pmos w=1.68u l=0.13u  ; two in series
XMl2b flag_n flag flag_n_s vddl sg13_lv_pmos w=1.68u l=0.13u    ; two in series
XMl2c flag_n too_long gnd gnd sg13_lv_nmos w=0.42u l=0.13u      ; minimum
XMl2d flag_n flag gnd gnd sg13_lv_nmos w=0.42u l=0.13u          ; minimum
XMl3a far_n flag vddl vddl sg13_lv_pmos w=0.84u l=0.13u         ; isolates the latch
XMl3b far_n flag gnd gnd sg13_lv_nmos w=0.42u l=0.13u           ; isolates the latch
XMl4a far far_n vddl vddl sg13_lv_pmos w=1.68u l=0.13u          ; drives the logic input
XMl4b far far_n gnd gnd sg13_lv_nmos w=0.84u l=0.13u            ; drives the logic input

* WIRE LOAD
Cw1 up gnd 4f     ; 40 um to the pump
Cw2 upb gnd 4f    ; 40 um to the pump
Cw3 dn gnd 4f     ; 40 um to the pump
Cw4 dnb gnd 4f    ; 40 um to the pump
Cw5 far gnd 10f   ; 100 um to the logic

.ends
