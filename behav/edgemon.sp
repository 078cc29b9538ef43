.subckt edgemon_behav clk ok vddl gnd timeout=16n

* The presc bench measures 11.6 to 21.5 ns from the last edge to the fall of ok
* over the corners (schematic), 16.2 ns at tt.

* TIMERS
* Each timer ramps while the clock sits at one level and is cleared at the other, so a clock stuck
* either way lets one of them run out.
Bhigh gnd high I = v(clk) > v(vddl)/2 ? -1e-3*v(high) : 1e-12/{timeout}
Chigh high gnd 1p
Rhigh high gnd 1g
Blow gnd low I = v(clk) < v(vddl)/2 ? -1e-3*v(low) : 1e-12/{timeout}
Clow low gnd 1p
Rlow low gnd 1g

* OUTPUT
Bok okdrive gnd V = (v(high) < 1) && (v(low) < 1) ? v(vddl) : 0
Rok okdrive ok 1k
Cok ok gnd 10f
.ends
