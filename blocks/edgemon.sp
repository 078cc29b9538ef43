.subckt edgemon clk ok vddl gnd

* SHARE PULSE
* The bucket meets the hold node only for a short pulse after each rising
* edge. A clock that stops high would otherwise leave the bucket on the hold
* node and stretch the timeout by the ratio of the two capacitors.
XMdelay1_n delay1 clk gnd gnd sg13_lv_nmos w=0.3u l=0.5u ng=1            ; long, about 100 ps a stage
XMdelay1_p delay1 clk vddl vddl sg13_lv_pmos w=0.6u l=0.5u ng=1          ; long, about 100 ps a stage
XMdelay2_n delay2 delay1 gnd gnd sg13_lv_nmos w=0.3u l=0.5u ng=1         ; long, about 100 ps a stage
XMdelay2_p delay2 delay1 vddl vddl sg13_lv_pmos w=0.6u l=0.5u ng=1       ; long, about 100 ps a stage
XMdelay3_n delay3 delay2 gnd gnd sg13_lv_nmos w=0.3u l=0.5u ng=1         ; long, about 100 ps a stage
XMdelay3_p delay3 delay2 vddl vddl sg13_lv_pmos w=0.6u l=0.5u ng=1       ; long, about 100 ps a stage
XMpulse_na pulse clk pulse_stack gnd sg13_lv_nmos w=0.6u l=0.13u ng=1    ; two in series
XMpulse_nb pulse_stack delay3 gnd gnd sg13_lv_nmos w=0.6u l=0.13u ng=1   ; two in series
XMpulse_pa pulse clk vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1          ; single pull-up
XMpulse_pb pulse delay3 vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1       ; single pull-up

* CHARGE PUMP
XMcharge bucket clk vddl vddl sg13_lv_pmos w=0.5u l=0.13u ng=1          ; fills the bucket while clk is low
XMshare bucket pulse hold vddl sg13_lv_pmos w=2u l=0.13u ng=1           ; shares within the 300 ps pulse
XCbucket bucket gnd cap_cmim w=6u l=6u                                  ; 54 fF, 19 uA per volt of headroom at 350 MHz
XChold hold gnd cap_cmim w=7.4u l=7.4u                                  ; 82 fF, near 16.5 ns with the leak and 20 fF of its own at tt
XRleak hold gnd gnd rppd w=0.5u l=311u b=0                               ; 160 kOhm, a resistor holds the timeout better than a long nmos

* SCHMITT INVERTER
XMschmitt_n1 low hold gnd gnd sg13_lv_nmos w=0.9u l=0.13u ng=1          ; three times nf, keeps the upper threshold under 0.75 V at ss and -40 C
XMschmitt_n2 flag hold low gnd sg13_lv_nmos w=0.9u l=0.13u ng=1         ; as n1
XMschmitt_nf low flag vddl gnd sg13_lv_nmos w=0.3u l=0.13u ng=1         ; feedback, raises the upper threshold
XMschmitt_p1 high hold vddl vddl sg13_lv_pmos w=0.5u l=0.13u ng=1       ; raises the lower threshold to shorten the timeout at ss and -40 C
XMschmitt_p2 flag hold high vddl sg13_lv_pmos w=0.5u l=0.13u ng=1       ; as p1
XMschmitt_pf high flag gnd vddl sg13_lv_pmos w=0.3u l=0.13u ng=1        ; feedback, lowers the lower threshold

* OUTPUT INVERTER
XMok_n ok flag gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1                 ; logic load
XMok_p ok flag vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1               ; twice the nmos

* WIRE LOAD
Cw_ok ok gnd 5f                  ; 50 um to the logic

.ends
