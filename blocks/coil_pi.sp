.subckt coil_pi a b ct gnd

* SERIES BRANCHES
Lhalf_a a mid_a 350p       ; half of 700 pH differential
Rhalf_a mid_a ct 1.95      ; winding loss, Q 11 at 10.7 GHz with the substrate loss
Lhalf_b b mid_b 350p       ; half of 700 pH differential
Rhalf_b mid_b ct 1.95      ; winding loss, Q 11 at 10.7 GHz with the substrate loss

* OXIDE AND SUBSTRATE
* The substrate loss sits behind the oxide capacitance, so the coil draws no DC current. At 10.7 GHz
* each end equals 12 fF in parallel with 4 kOhm.
Cox_a a sub_a 13.15f       ; oxide under half the winding
Rsub_a sub_a gnd 351       ; substrate spreading resistance
Cox_b b sub_b 13.15f       ; oxide under half the winding
Rsub_b sub_b gnd 351       ; substrate spreading resistance

.ends
