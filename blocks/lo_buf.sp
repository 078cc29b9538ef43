.subckt lo_buf inp inn outp outn ibias vdd gnd

* TAIL MIRROR
XMref ibias ibias gnd gnd sg13_lv_nmos w=4u l=0.5u ng=1          ; gm/id 9 at 50 uA, long for matching
XMtail tail ibias gnd gnd sg13_lv_nmos w=112u l=0.5u ng=28       ; 28x copy, 1.45 mA

* SWITCHING PAIR
* Four instances a side average the kit's 10% area error per npn13G2 instance,
* which does not shrink with Nx.
XQin_p1 outn inp tail gnd npn13G2 Nx=1      ; one of four, 0.37 mA each
XQin_p2 outn inp tail gnd npn13G2 Nx=1      ; one of four, 0.37 mA each
XQin_p3 outn inp tail gnd npn13G2 Nx=1      ; one of four, 0.37 mA each
XQin_p4 outn inp tail gnd npn13G2 Nx=1      ; one of four, 0.37 mA each
XQin_n1 outp inn tail gnd npn13G2 Nx=1      ; one of four, 0.37 mA each
XQin_n2 outp inn tail gnd npn13G2 Nx=1      ; one of four, 0.37 mA each
XQin_n3 outp inn tail gnd npn13G2 Nx=1      ; one of four, 0.37 mA each
XQin_n4 outp inn tail gnd npn13G2 Nx=1      ; one of four, 0.37 mA each
XRload_p vdd outp gnd rppd w=6u l=4.6u b=0    ; 210 Ohm for 0.3 V, wide for 0.3% matching
XRload_n vdd outn gnd rppd w=6u l=4.6u b=0    ; 210 Ohm for 0.3 V, wide for 0.3% matching

* WIRE LOAD
Cw_outp outp gnd 10f     ; 100 um to the mixer
Cw_outn outn gnd 10f     ; 100 um to the mixer
Cw_tail tail gnd 2f      ; 20 um to the mirror

.ends
