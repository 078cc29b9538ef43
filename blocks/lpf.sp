.subckt lpf in vctrl hold vmid gnd

* MAIN BRANCH
XR1 in zero gnd rppd w=1u l=38.5u b=0                ; 10 kOhm, Icp R1 near 1.5 V
XC1 zero gnd cap_cmim w=96.6u l=96.6u                ; 14 pF, zero at a quarter of the crossover
XC2 in gnd cap_cmim w=14.1u l=14.1u                  ; 0.3 pF, pole for 60 degrees

* RIPPLE POLE
XR3 in vctrl gnd rppd w=1u l=19.2u b=0               ; 5 kOhm
XC3 vctrl gnd cap_cmim w=14.1u l=14.1u               ; 0.3 pF with the oscillator's input

* HOLD SWITCH
* A plain NMOS pass device, because the block has no supply for a transmission gate's PMOS drive.
XMh in hold vmid gnd sg13_lv_nmos w=4u l=0.13u       ; settles 14 pF through R1 within a microsecond

* WIRE LOAD
Cw1 vctrl gnd 10f    ; 100 um to the oscillator

.ends
