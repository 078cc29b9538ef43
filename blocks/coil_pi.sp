.subckt coil_pi a b ct gnd

* SERIES BRANCHES
Lhalf_a a mid_a 350p       ; half of 700 pH differential
Rhalf_a mid_a ct 1.95      ; winding loss, Q 11 at 10.7 GHz with the shunt loss
Lhalf_b b mid_b 350p       ; half of 700 pH differential
Rhalf_b mid_b ct 1.95      ; winding loss, Q 11 at 10.7 GHz with the shunt loss

* SHUNT TO SUBSTRATE
Cend_a a gnd 12f           ; half the winding capacitance
Rend_a a gnd 4k            ; substrate loss
Cend_b b gnd 12f           ; half the winding capacitance
Rend_b b gnd 4k            ; substrate loss

.ends
