.subckt div4 clk out rst_n vddl gnd

* RESET
* The masters reset through a NAND and the slaves through a NOR, so a low
* rst_n holds both stages low whatever the clock does.
XMreset_n reset rst_n gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1       ; static, smallest
XMreset_p reset rst_n vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1     ; static, twice the nmos

* FIRST STAGE CLOCK
XMclock1b_n clock1b clk gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1         ; local clock at 350 MHz
XMclock1b_p clock1b clk vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1         ; twice the nmos
XMclock1_n clock1 clock1b gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1       ; local clock at 350 MHz
XMclock1_p clock1 clock1b vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1       ; twice the nmos

* FIRST STAGE MASTER
XMin1_n toggle1 clock1b master1 gnd sg13_lv_nmos w=0.3u l=0.13u ng=1     ; open while clk is low
XMin1_p toggle1 clock1 master1 vddl sg13_lv_pmos w=0.3u l=0.13u ng=1     ; open while clk is low
XMnand1_na hold1 master1 nand1 gnd sg13_lv_nmos w=0.6u l=0.13u ng=1      ; two in series
XMnand1_nb nand1 rst_n gnd gnd sg13_lv_nmos w=0.6u l=0.13u ng=1          ; two in series
XMnand1_pa hold1 master1 vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1      ; single pull-up
XMnand1_pb hold1 rst_n vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1        ; single pull-up
XMback1_n back1 hold1 gnd gnd sg13_lv_nmos w=0.15u l=0.13u ng=1          ; weak keeper
XMback1_p back1 hold1 vddl vddl sg13_lv_pmos w=0.15u l=0.13u ng=1        ; weak keeper
XMkeep1_n back1 clock1 master1 gnd sg13_lv_nmos w=0.15u l=0.13u ng=1     ; closed while clk is low
XMkeep1_p back1 clock1b master1 vddl sg13_lv_pmos w=0.15u l=0.13u ng=1   ; closed while clk is low

* FIRST STAGE SLAVE
XMpass1_n hold1 clock1 slave1 gnd sg13_lv_nmos w=0.3u l=0.13u ng=1       ; open while clk is high
XMpass1_p hold1 clock1b slave1 vddl sg13_lv_pmos w=0.3u l=0.13u ng=1     ; open while clk is high
XMnor1_na q1 slave1 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1             ; single pull-down
XMnor1_nb q1 reset gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1              ; single pull-down
XMnor1_pa nor1 reset vddl vddl sg13_lv_pmos w=1.2u l=0.13u ng=1          ; two in series
XMnor1_pb q1 slave1 nor1 vddl sg13_lv_pmos w=1.2u l=0.13u ng=1           ; two in series
XMtoggle1_n toggle1 q1 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1          ; drives master and keeper
XMtoggle1_p toggle1 q1 vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1        ; twice the nmos
XMkeep1s_n toggle1 clock1b slave1 gnd sg13_lv_nmos w=0.15u l=0.13u ng=1  ; closed while clk is high
XMkeep1s_p toggle1 clock1 slave1 vddl sg13_lv_pmos w=0.15u l=0.13u ng=1  ; closed while clk is high

* SECOND STAGE CLOCK
XMclock2b_n clock2b q1 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1          ; local clock at 175 MHz
XMclock2b_p clock2b q1 vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1        ; twice the nmos
XMclock2_n clock2 clock2b gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1       ; local clock at 175 MHz
XMclock2_p clock2 clock2b vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1     ; twice the nmos

* SECOND STAGE MASTER
XMin2_n toggle2 clock2b master2 gnd sg13_lv_nmos w=0.3u l=0.13u ng=1     ; open while q1 is low
XMin2_p toggle2 clock2 master2 vddl sg13_lv_pmos w=0.3u l=0.13u ng=1     ; open while q1 is low
XMnand2_na hold2 master2 nand2 gnd sg13_lv_nmos w=0.6u l=0.13u ng=1      ; two in series
XMnand2_nb nand2 rst_n gnd gnd sg13_lv_nmos w=0.6u l=0.13u ng=1          ; two in series
XMnand2_pa hold2 master2 vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1      ; single pull-up
XMnand2_pb hold2 rst_n vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1        ; single pull-up
XMback2_n back2 hold2 gnd gnd sg13_lv_nmos w=0.15u l=0.13u ng=1          ; weak keeper
XMback2_p back2 hold2 vddl vddl sg13_lv_pmos w=0.15u l=0.13u ng=1        ; weak keeper
XMkeep2_n back2 clock2 master2 gnd sg13_lv_nmos w=0.15u l=0.13u ng=1     ; closed while q1 is low
XMkeep2_p back2 clock2b master2 vddl sg13_lv_pmos w=0.15u l=0.13u ng=1   ; closed while q1 is low

* SECOND STAGE SLAVE
XMpass2_n hold2 clock2 slave2 gnd sg13_lv_nmos w=0.3u l=0.13u ng=1       ; open while q1 is high
XMpass2_p hold2 clock2b slave2 vddl sg13_lv_pmos w=0.3u l=0.13u ng=1     ; open while q1 is high
XMnor2_na q2 slave2 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1             ; single pull-down
XMnor2_nb q2 reset gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1              ; single pull-down
XMnor2_pa nor2 reset vddl vddl sg13_lv_pmos w=1.2u l=0.13u ng=1          ; two in series
XMnor2_pb q2 slave2 nor2 vddl sg13_lv_pmos w=1.2u l=0.13u ng=1           ; two in series
XMtoggle2_n toggle2 q2 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1          ; drives master and keeper
XMtoggle2_p toggle2 q2 vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1        ; twice the nmos
XMkeep2s_n toggle2 clock2b slave2 gnd sg13_lv_nmos w=0.15u l=0.13u ng=1  ; closed while q1 is high
XMkeep2s_p toggle2 clock2 slave2 vddl sg13_lv_pmos w=0.15u l=0.13u ng=1  ; closed while q1 is high

* OUTPUT BUFFER
XMbuffer1_n outb q2 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1             ; light load on q2
XMbuffer1_p outb q2 vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1           ; twice the nmos
XMbuffer2_n out outb gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1              ; 20 fF of logic input and wire
XMbuffer2_p out outb vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1            ; twice the nmos

* WIRE LOAD
Cw_q1 q1 gnd 2f
Cw_out out gnd 5f                ; 50 um to the logic

.ends
