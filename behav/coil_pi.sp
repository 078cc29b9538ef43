.subckt coil_pi_behav a b ct gnd lhalf=0.22n q=11 fq=10.7e9

* HALF WINDINGS
La a mida {lhalf}
Ra mida ct {6.283185307179586*fq*lhalf/q}
Lb b midb {lhalf}
Rb midb ct {6.283185307179586*fq*lhalf/q}
Rgnd gnd ct 1g
.ends
