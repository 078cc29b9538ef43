.subckt lpf in vctrl hold vmid gnd

* MAIN BRANCH
XR1 in zero gnd rppd w=1u l=26.5u b=0                ; 6.9 kOhm, 3.65 to 6.40 MHz at pump code 1 with the detector's measured gain
XC1 zero gnd cap_cmim w=115.5u l=115.5u              ; 20 pF, zero under half the lowest crossover
XC2 in gnd cap_cmim w=11.5u l=11.5u                  ; 0.2 pF, pole kept far above 7 MHz

* RIPPLE POLE
* The oscillator's varactors and vcmon add about 0.3 pF on vctrl, which the ripple pole counts in.
XR3 in vctrl gnd rppd w=1u l=30.8u b=0               ; 8 kOhm, pole near 45 MHz with the vctrl load
XC3 vctrl gnd cap_cmim w=8.2u l=8.2u                 ; 0.1 pF, the rest of C3 is the vctrl load

* HOLD SWITCH
* A plain NMOS pass device, because the block has no supply for a transmission gate's PMOS drive.
XMh in hold vmid gnd sg13_lv_nmos w=4u l=0.13u       ; 0.39 us with R1 on 20 pF

* WIRE LOAD
Cw1 vctrl gnd 10f    ; 100 um to the oscillator

.ends
