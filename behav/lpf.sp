.subckt lpf_behav in vctrl hold vmid gnd r1=9.8k c1=20p c2=0.2p r3=8k c3=0.11p ron=12k

* THIRD-ORDER NETWORK
R1 in zero {r1}
C1 zero gnd {c1}
C2 in gnd {c2}
R3 in vctrl {r3}
C3 vctrl gnd {c3}

* HOLD SWITCH
Bhold in gnd I = (v(hold) > 0.6) * (v(in) - v(vmid))/{ron}
.ends
