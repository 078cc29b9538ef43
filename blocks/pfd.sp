.subckt pfd ref fb up upb dn dnb far clr vddl gnd

* REFERENCE FLIP-FLOP
* Edge-triggered flip-flop with its data input tied high, cleared by reset_n.
XMu1a up_lock up_data vddl vddl sg13_lv_pmos w=0.84u l=0.13u    ; equal rise and fall
XMu1b up_lock up_set_n vddl vddl sg13_lv_pmos w=0.84u l=0.13u   ; equal rise and fall
XMu1c up_lock up_data up_lock_s gnd sg13_lv_nmos w=0.84u l=0.13u ; two in series
XMu1d up_lock_s up_set_n gnd gnd sg13_lv_nmos w=0.84u l=0.13u   ; two in series
XMu2a up_set_n up_lock vddl vddl sg13_lv_pmos w=0.84u l=0.13u   ; equal rise and fall
XMu2b up_set_n reset_n vddl vddl sg13_lv_pmos w=0.84u l=0.13u   ; equal rise and fall
XMu2c up_set_n ref vddl vddl sg13_lv_pmos w=0.84u l=0.13u       ; equal rise and fall
XMu2d up_set_n ref up_set_s1 gnd sg13_lv_nmos w=1.26u l=0.13u   ; clock edge first, three in series
XMu2e up_set_s1 up_lock up_set_s2 gnd sg13_lv_nmos w=1.26u l=0.13u ; three in series
XMu2f up_set_s2 reset_n gnd gnd sg13_lv_nmos w=1.26u l=0.13u    ; three in series
XMu3a up_clk_n up_set_n vddl vddl sg13_lv_pmos w=0.84u l=0.13u  ; equal rise and fall
XMu3b up_clk_n ref vddl vddl sg13_lv_pmos w=0.84u l=0.13u       ; equal rise and fall
XMu3c up_clk_n up_data vddl vddl sg13_lv_pmos w=0.84u l=0.13u   ; equal rise and fall
XMu3d up_clk_n ref up_clk_s1 gnd sg13_lv_nmos w=1.26u l=0.13u   ; three in series
XMu3e up_clk_s1 up_set_n up_clk_s2 gnd sg13_lv_nmos w=1.26u l=0.13u ; three in series
XMu3f up_clk_s2 up_data gnd gnd sg13_lv_nmos w=1.26u l=0.13u    ; three in series
XMu4a up_data up_clk_n vddl vddl sg13_lv_pmos w=0.84u l=0.13u   ; equal rise and fall
XMu4b up_data reset_n vddl vddl sg13_lv_pmos w=0.84u l=0.13u    ; equal rise and fall
XMu4c up_data up_clk_n up_data_s gnd sg13_lv_nmos w=0.84u l=0.13u ; two in series
XMu4d up_data_s reset_n gnd gnd sg13_lv_nmos w=0.84u l=0.13u    ; two in series
XMu5a up_q up_set_n vddl vddl sg13_lv_pmos w=1.68u l=0.13u      ; drives the output stage
XMu5b up_q up_qb vddl vddl sg13_lv_pmos w=1.68u l=0.13u         ; drives the output stage
XMu5c up_q up_set_n up_q_s gnd sg13_lv_nmos w=1.68u l=0.13u     ; two in series
XMu5d up_q_s up_qb gnd gnd sg13_lv_nmos w=1.68u l=0.13u         ; two in series
XMu6a up_qb up_q vddl vddl sg13_lv_pmos w=1.68u l=0.13u         ; drives the output stage
XMu6b up_qb reset_n vddl vddl sg13_lv_pmos w=1.68u l=0.13u      ; drives the output stage
XMu6c up_qb up_clk_n vddl vddl sg13_lv_pmos w=1.68u l=0.13u     ; drives the output stage
XMu6d up_qb up_q up_qb_s1 gnd sg13_lv_nmos w=2.52u l=0.13u      ; three in series
XMu6e up_qb_s1 reset_n up_qb_s2 gnd sg13_lv_nmos w=2.52u l=0.13u ; three in series
XMu6f up_qb_s2 up_clk_n gnd gnd sg13_lv_nmos w=2.52u l=0.13u    ; three in series

* FEEDBACK FLIP-FLOP
XMd1a dn_lock dn_data vddl vddl sg13_lv_pmos w=0.84u l=0.13u    ; equal rise and fall
XMd1b dn_lock dn_set_n vddl vddl sg13_lv_pmos w=0.84u l=0.13u   ; equal rise and fall
XMd1c dn_lock dn_data dn_lock_s gnd sg13_lv_nmos w=0.84u l=0.13u ; two in series
XMd1d dn_lock_s dn_set_n gnd gnd sg13_lv_nmos w=0.84u l=0.13u   ; two in series
XMd2a dn_set_n dn_lock vddl vddl sg13_lv_pmos w=0.84u l=0.13u   ; equal rise and fall
XMd2b dn_set_n reset_n vddl vddl sg13_lv_pmos w=0.84u l=0.13u   ; equal rise and fall
XMd2c dn_set_n fb vddl vddl sg13_lv_pmos w=0.84u l=0.13u        ; equal rise and fall
XMd2d dn_set_n fb dn_set_s1 gnd sg13_lv_nmos w=1.26u l=0.13u    ; clock edge first, three in series
XMd2e dn_set_s1 dn_lock dn_set_s2 gnd sg13_lv_nmos w=1.26u l=0.13u ; three in series
XMd2f dn_set_s2 reset_n gnd gnd sg13_lv_nmos w=1.26u l=0.13u    ; three in series
XMd3a dn_clk_n dn_set_n vddl vddl sg13_lv_pmos w=0.84u l=0.13u  ; equal rise and fall
XMd3b dn_clk_n fb vddl vddl sg13_lv_pmos w=0.84u l=0.13u        ; equal rise and fall
XMd3c dn_clk_n dn_data vddl vddl sg13_lv_pmos w=0.84u l=0.13u   ; equal rise and fall
XMd3d dn_clk_n fb dn_clk_s1 gnd sg13_lv_nmos w=1.26u l=0.13u    ; three in series
XMd3e dn_clk_s1 dn_set_n dn_clk_s2 gnd sg13_lv_nmos w=1.26u l=0.13u ; three in series
XMd3f dn_clk_s2 dn_data gnd gnd sg13_lv_nmos w=1.26u l=0.13u    ; three in series
XMd4a dn_data dn_clk_n vddl vddl sg13_lv_pmos w=0.84u l=0.13u   ; equal rise and fall
XMd4b dn_data reset_n vddl vddl sg13_lv_pmos w=0.84u l=0.13u    ; equal rise and fall
XMd4c dn_data dn_clk_n dn_data_s gnd sg13_lv_nmos w=0.84u l=0.13u ; two in series
XMd4d dn_data_s reset_n gnd gnd sg13_lv_nmos w=0.84u l=0.13u    ; two in series
XMd5a dn_q dn_set_n vddl vddl sg13_lv_pmos w=1.68u l=0.13u      ; drives the output stage
XMd5b dn_q dn_qb vddl vddl sg13_lv_pmos w=1.68u l=0.13u         ; drives the output stage
XMd5c dn_q dn_set_n dn_q_s gnd sg13_lv_nmos w=1.68u l=0.13u     ; two in series
XMd5d dn_q_s dn_qb gnd gnd sg13_lv_nmos w=1.68u l=0.13u         ; two in series
XMd6a dn_qb dn_q vddl vddl sg13_lv_pmos w=1.68u l=0.13u         ; drives the output stage
XMd6b dn_qb reset_n vddl vddl sg13_lv_pmos w=1.68u l=0.13u      ; drives the output stage
XMd6c dn_qb dn_clk_n vddl vddl sg13_lv_pmos w=1.68u l=0.13u     ; drives the output stage
XMd6d dn_qb dn_q dn_qb_s1 gnd sg13_lv_nmos w=2.52u l=0.13u      ; three in series
XMd6e dn_qb_s1 reset_n dn_qb_s2 gnd sg13_lv_nmos w=2.52u l=0.13u ; three in series
XMd6f dn_qb_s2 dn_clk_n gnd gnd sg13_lv_nmos w=2.52u l=0.13u    ; three in series

* RESET AND DELAY
* The delay keeps both pump switches fully on for a while at zero phase, which removes the dead zone.
XMr1a both_n up_q vddl vddl sg13_lv_pmos w=0.84u l=0.13u        ; equal rise and fall
XMr1b both_n dn_q vddl vddl sg13_lv_pmos w=0.84u l=0.13u        ; equal rise and fall
XMr1c both_n up_q both_s gnd sg13_lv_nmos w=0.84u l=0.13u       ; two in series
XMr1d both_s dn_q gnd gnd sg13_lv_nmos w=0.84u l=0.13u          ; two in series
XMr2a both both_n vddl vddl sg13_lv_pmos w=0.84u l=0.13u     ; fanout 4 into the driver
XMr2b both both_n gnd gnd sg13_lv_nmos w=0.42u l=0.13u       ; fanout 4 into the driver
XMr3a reset_n both vddl vddl sg13_lv_pmos w=2.52u l=0.13u     ; fans out to twelve gates
XMr3b reset_n both gnd gnd sg13_lv_nmos w=1.26u l=0.13u       ; fans out to twelve gates

* PUMP DRIVERS
* The always-on transmission gate stands in for an inverter's delay, so up and upb, dn and dnb
* switch together and the up switch to out moves with the down switch to out.
XMo1a up_first up_q vddl vddl sg13_lv_pmos w=1.68u l=0.13u      ; fanout 3 into the next stages
XMo1b up_first up_q gnd gnd sg13_lv_nmos w=0.84u l=0.13u        ; fanout 3 into the next stages
XMo2a up_pass vddl up_first gnd sg13_lv_nmos w=0.84u l=0.13u    ; delay of one inverter
XMo2b up_pass gnd up_first vddl sg13_lv_pmos w=1.68u l=0.13u    ; delay of one inverter
XMo3a up up_pass vddl vddl sg13_lv_pmos w=6u l=0.13u            ; drives the pump switch gates
XMo3b up up_pass gnd gnd sg13_lv_nmos w=3u l=0.13u              ; drives the pump switch gates
XMo4a up_second up_first vddl vddl sg13_lv_pmos w=1.68u l=0.13u ; fanout 4 into the last stage
XMo4b up_second up_first gnd gnd sg13_lv_nmos w=0.84u l=0.13u   ; fanout 4 into the last stage
XMo5a upb up_second vddl vddl sg13_lv_pmos w=6u l=0.13u         ; drives the pump switch gates
XMo5b upb up_second gnd gnd sg13_lv_nmos w=3u l=0.13u           ; drives the pump switch gates
XMo6a dn_first dn_q vddl vddl sg13_lv_pmos w=1.68u l=0.13u      ; fanout 3 into the next stages
XMo6b dn_first dn_q gnd gnd sg13_lv_nmos w=0.84u l=0.13u        ; fanout 3 into the next stages
XMo7a dn_pass vddl dn_first gnd sg13_lv_nmos w=0.84u l=0.13u    ; delay of one inverter
XMo7b dn_pass gnd dn_first vddl sg13_lv_pmos w=1.68u l=0.13u    ; delay of one inverter
XMo8a dn dn_pass vddl vddl sg13_lv_pmos w=6u l=0.13u            ; drives the pump switch gates
XMo8b dn dn_pass gnd gnd sg13_lv_nmos w=3u l=0.13u              ; drives the pump switch gates
XMo9a dn_second dn_first vddl vddl sg13_lv_pmos w=1.68u l=0.13u ; fanout 4 into the last stage
XMo9b dn_second dn_first gnd gnd sg13_lv_nmos w=0.84u l=0.13u   ; fanout 4 into the last stage
XMo10a dnb dn_second vddl vddl sg13_lv_pmos w=6u l=0.13u        ; drives the pump switch gates
XMo10b dnb dn_second gnd gnd sg13_lv_nmos w=3u l=0.13u          ; drives the pump switch gates

* PULSE WIDTH DISCRIMINATOR
* either_n is low while up or dn is on. The slow chain delays it, and far is set only when
* both copies are low.
XMf1a either_s up_q vddl vddl sg13_lv_pmos w=1.68u l=0.13u      ; two in series
XMf1b either_n dn_q either_s vddl sg13_lv_pmos w=1.68u l=0.13u  ; two in series
XMf1c either_n up_q gnd gnd sg13_lv_nmos w=0.42u l=0.13u        ; minimum
XMf1d either_n dn_q gnd gnd sg13_lv_nmos w=0.42u l=0.13u        ; minimum
XMf2a slow1 either_n vddl vddl sg13_lv_pmos w=0.42u l=0.5u      ; far width about twice the pulse at zero phase
XMf2b slow1 either_n gnd gnd sg13_lv_nmos w=0.42u l=0.5u        ; far width about twice the pulse at zero phase
XMf3a slow2 slow1 vddl vddl sg13_lv_pmos w=0.42u l=0.5u         ; far width about twice the pulse at zero phase
XMf3b slow2 slow1 gnd gnd sg13_lv_nmos w=0.42u l=0.5u           ; far width about twice the pulse at zero phase
XMf4a slow3 slow2 vddl vddl sg13_lv_pmos w=0.42u l=0.5u         ; far width about twice the pulse at zero phase
XMf4b slow3 slow2 gnd gnd sg13_lv_nmos w=0.42u l=0.5u           ; far width about twice the pulse at zero phase
XMf5a either_late_n slow3 vddl vddl sg13_lv_pmos w=0.42u l=0.5u ; far width about twice the pulse at zero phase
XMf5b either_late_n slow3 gnd gnd sg13_lv_nmos w=0.42u l=0.5u   ; far width about twice the pulse at zero phase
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
