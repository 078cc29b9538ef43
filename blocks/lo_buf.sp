.subckt lo_buf inp inn outp outn ibias vdd gnd

* TAIL MIRROR
XMref ibias ibias gnd gnd sg13_lv_nmos w=4u l=0.5u ng=1          ; gm/id 9 at 50 uA, long for matching
XMtail tail ibias gnd gnd sg13_lv_nmos w=224u l=0.5u ng=56       ; 56x copy, 2.9 mA

* SWITCHING PAIR
* Eight instances a side average the kit's 10% area error per npn13G2 instance,
* which does not shrink with Nx. More would load the divider's 250 Ohm outputs,
* and the slower input edges would turn the same offset into more time error.
XQin_p1 outn inp tail gnd npn13G2 Nx=1      ; one of eight, 0.36 mA each
XQin_p2 outn inp tail gnd npn13G2 Nx=1      ; one of eight, 0.36 mA each
XQin_p3 outn inp tail gnd npn13G2 Nx=1      ; one of eight, 0.36 mA each
XQin_p4 outn inp tail gnd npn13G2 Nx=1      ; one of eight, 0.36 mA each
XQin_p5 outn inp tail gnd npn13G2 Nx=1      ; one of eight, 0.36 mA each
XQin_p6 outn inp tail gnd npn13G2 Nx=1      ; one of eight, 0.36 mA each
XQin_p7 outn inp tail gnd npn13G2 Nx=1      ; one of eight, 0.36 mA each
XQin_p8 outn inp tail gnd npn13G2 Nx=1      ; one of eight, 0.36 mA each
XQin_n1 outp inn tail gnd npn13G2 Nx=1      ; one of eight, 0.36 mA each
XQin_n2 outp inn tail gnd npn13G2 Nx=1      ; one of eight, 0.36 mA each
XQin_n3 outp inn tail gnd npn13G2 Nx=1      ; one of eight, 0.36 mA each
XQin_n4 outp inn tail gnd npn13G2 Nx=1      ; one of eight, 0.36 mA each
XQin_n5 outp inn tail gnd npn13G2 Nx=1      ; one of eight, 0.36 mA each
XQin_n6 outp inn tail gnd npn13G2 Nx=1      ; one of eight, 0.36 mA each
XQin_n7 outp inn tail gnd npn13G2 Nx=1      ; one of eight, 0.36 mA each
XQin_n8 outp inn tail gnd npn13G2 Nx=1      ; one of eight, 0.36 mA each
XRload_p vdd outp gnd rppd w=12u l=4.6u b=0    ; 105 Ohm for 0.3 V, low to shrink the delay spread from collector capacitance
XRload_n vdd outn gnd rppd w=12u l=4.6u b=0    ; 105 Ohm for 0.3 V, low to shrink the delay spread from collector capacitance

* WIRE LOAD
Cw_outp outp gnd 10f     ; 100 um to the mixer
Cw_outn outn gnd 10f     ; 100 um to the mixer
Cw_tail tail gnd 2f      ; 20 um to the mirror

.ends
