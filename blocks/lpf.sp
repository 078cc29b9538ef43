.subckt lpf in vctrl hold vmid gnd

* MAIN BRANCH
XR1 in zero gnd rppd w=1u l=44.3u b=0                ; 11.5 kOhm, 3.45 MHz least at 120 uA with a detector of 1.0
XC1 zero gnd cap_cmim w=141.4u l=141.4u              ; 30 pF, zero well under the lowest crossover
XC2 in gnd cap_cmim w=16.3u l=16.3u                  ; 0.4 pF, 300 uA/pF step so the pump keeps its charge

* RIPPLE POLE
* The oscillator's varactors and vcmon add about 0.3 pF on vctrl, which the ripple pole counts in.
XR3 in vctrl gnd rppd w=1u l=19.3u b=0               ; 5 kOhm, pole near 70 MHz with the vctrl load, for margin
XC3 vctrl gnd cap_cmim w=8.2u l=8.2u                 ; 0.1 pF, the rest of C3 is the vctrl load

* HOLD SWITCH
* A plain NMOS pass device, because the block has no supply for a transmission gate's PMOS drive.
XMh in hold vmid gnd sg13_lv_nmos w=4u l=0.13u       ; 0.7 us with R1 on 30 pF

* WIRE LOAD
Cw1 vctrl gnd 10f    ; 100 um to the oscillator

.ends
