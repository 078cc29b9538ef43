Charge pump charge against phase error

.param period={1/350e6}
.param start=0.8n
.param warm=8
.param first={start+warm*period}
.param advance=0
.param long=1.1n
.param ten={period/36}
.param thirty={period/12}
.options method=trap

* SKEW SCHEDULE
* fb against ref at the pfd in each cycle, after 8 warm-up cycles at zero skew that let cml2cmos's
* input coupling settle; advance is the converter's delay, which two short runs measure first. A skew
* moves ref's edge, since fb is a steady clock (see CLOCKS). Cycles 3 and 5 hold up and then dn on
* alone with the filter pinned, which gives the pump currents. From cycle 7 the filter is free, and
* the skews of 10 and 30 degrees alternate with zero. Both run on at zero skew from cycle 18, and
* cycles 18 to 21 give the steady zero-skew charge that the gain, offset and recovery are taken against.
.param skew0=0 skew1=0 skew2=0 skew3={long} skew4=0 skew5={-long} skew6=0 skew7=0 skew8={ten}
.param skew9=0 skew10={-ten} skew11=0 skew12={thirty} skew13=0 skew14={-thirty} skew15=0 skew16=0
.param skew17=0

* RECOVERY SCHEDULE
* ref stops after cycle 23 and returns in cycle 129, so dn stays on alone for 105 cycles (300 ns).
* en is low from the middle of cycle 140 to the middle of cycle 151.
.param quiet_start={first+23.75*period}
.param quiet_stop={first+128.75*period}
.param free_at={first+6.5*period}
.param pin_again={first+23.6*period}
.param free_again={first+129.4*period}
.param off_at={first+140.5*period}
.param on_at={first+151.5*period}
.param held_stop={first+22*period}
.param recovery_stop={first+162*period}
.param converter_stop={first+17.5*period}
.csparam held_stop={held_stop}
.csparam converter_stop={converter_stop}
.csparam recovery_stop={recovery_stop}

.include $ROOT/benches/pfd_inputs.sp

.include $ROOT/benches/pump_bias.sp

.param bias_run=1
.param cp_current=50u
.param c2c_current=50u

* SUPPLIES
Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}

.if (bias_run == 1)

Xbias cp_bias cp_load c2c_bias c2c_load vdd vddl 0 pump_bias
Vsense_cp cp_bias cp_load 0
Vsense_c2c c2c_bias c2c_load 0

.else

Vpump vddl pump_supply 0

* PUMP BIAS
* The bias block's currents at the corner, which the first run takes from its operating point.
Ibias_cp vddl ibias {cp_current}
Ibias_c2c vddl ibias_c2c {c2c_current}
Vmid vmid 0 {vddl/2}

* CLOCKS
* fb comes from cml2cmos, driven by a CML stage like the prescaler's last cell (the shared pfd inputs),
* so the pfd sees the loop's slow fb edge. Its gate is a steady clock a quarter period high, as the
* last cell's output is, advanced by the converter's delay, so that cml2cmos's input coupling sees
* the same train as in lock and its delay holds in every cycle. The schedule's skews are therefore
* taken on ref: each cycle's ref edge comes the skew before fb's, from a train of one pulse a cycle
* in series with a steady clock from cycle 18, after the warm-up train. The scheduled pulses are a
* quarter period long, because before an edge 1.1 ns early a half-period pulse leaves the pfd's ref
* arm node too little time to recharge. ref has 60 ps edges through 100 Ohm and is gated off during
* the dn-only state.
Vfbclock drive_source 0 pulse(0 {vddl} {start-advance} 60p 60p {period/4} {period})
Vwarm ref_step0 0 pulse(0 1 {start} 60p 60p {period/2-60p} {period} {warm})
Vref0 ref_step1 ref_step0 pulse(0 1 {first+0*period-skew0} 60p 60p {period/4} 1)
Vref1 ref_step2 ref_step1 pulse(0 1 {first+1*period-skew1} 60p 60p {period/4} 1)
Vref2 ref_step3 ref_step2 pulse(0 1 {first+2*period-skew2} 60p 60p {period/4} 1)
Vref3 ref_step4 ref_step3 pulse(0 1 {first+3*period-skew3} 60p 60p {period/4} 1)
Vref4 ref_step5 ref_step4 pulse(0 1 {first+4*period-skew4} 60p 60p {period/4} 1)
Vref5 ref_step6 ref_step5 pulse(0 1 {first+5*period-skew5} 60p 60p {period/4} 1)
Vref6 ref_step7 ref_step6 pulse(0 1 {first+6*period-skew6} 60p 60p {period/4} 1)
Vref7 ref_step8 ref_step7 pulse(0 1 {first+7*period-skew7} 60p 60p {period/4} 1)
Vref8 ref_step9 ref_step8 pulse(0 1 {first+8*period-skew8} 60p 60p {period/4} 1)
Vref9 ref_step10 ref_step9 pulse(0 1 {first+9*period-skew9} 60p 60p {period/4} 1)
Vref10 ref_step11 ref_step10 pulse(0 1 {first+10*period-skew10} 60p 60p {period/4} 1)
Vref11 ref_step12 ref_step11 pulse(0 1 {first+11*period-skew11} 60p 60p {period/4} 1)
Vref12 ref_step13 ref_step12 pulse(0 1 {first+12*period-skew12} 60p 60p {period/4} 1)
Vref13 ref_step14 ref_step13 pulse(0 1 {first+13*period-skew13} 60p 60p {period/4} 1)
Vref14 ref_step15 ref_step14 pulse(0 1 {first+14*period-skew14} 60p 60p {period/4} 1)
Vref15 ref_step16 ref_step15 pulse(0 1 {first+15*period-skew15} 60p 60p {period/4} 1)
Vref16 ref_step17 ref_step16 pulse(0 1 {first+16*period-skew16} 60p 60p {period/4} 1)
Vref17 ref_step18 ref_step17 pulse(0 1 {first+17*period-skew17} 60p 60p {period/4} 1)
Vrefclock clock ref_step18 pulse(0 1 {first+18*period} 60p 60p {period/2-60p} {period})
Vgate gate 0 pwl(0 1 {quiet_start} 1 {quiet_start+50p} 0 {quiet_stop} 0 {quiet_stop+50p} 1)
Bref ref_source 0 V = {vddl} * v(clock) * v(gate)
Rref ref_source ref 100
Rdrive drive_source drive 100

* FEEDBACK PATH AND REFERENCE LOADS
Xfbpath drive fb ibias_c2c vdd vddl 0 fb_path
Xrefloads ref vddl 0 ref_loads

* CONTROL LEVELS
Ven en_source 0 pwl(0 {vddl} {off_at} {vddl} {off_at+100p} 0 {on_at} 0 {on_at+100p} {vddl})
Ren en_source en 1k
Rclr 0 clr 1k
Rhold 0 hold 1k
Vcode0 code0_source 0 {vddl}
Rcode0 code0_source cp_code0 1k
Rcode1 0 cp_code1 1k

* LOOP BLOCKS
Xpfd ref fb up upb dn dnb far clr vddl 0 pfd
Xcp up upb dn dnb pump_out ibias en cp_code0 cp_code1 pump_supply 0 cp
Vsense pump_out filter_in 0
Xlpf filter_in vctrl hold vmid 0 lpf
Clogic far 0 3f           ; logic input
Cvaractor vctrl 0 200f    ; varactor sources and drains of the oscillator
.ic v(xpfd.up_q)=0 v(xpfd.dn_q)=0 v(xpfd.flag)=0

* VCTRL HOLD
* The filter is pinned through 100 Ohm while the currents are taken and during the dn-only state,
* and held through 100 kOhm elsewhere, so each cycle's charge moves the filter as in the loop.
Vforce force 0 {vddl/2}
Vconductance conductance 0 pwl(0 1e-2 {free_at} 1e-2 {free_at+100p} 1e-5 {pin_again} 1e-5 {pin_again+100p} 1e-2
+ {free_again} 1e-2 {free_again+100p} 1e-5)
Bhold filter_in force I = (v(filter_in) - v(force)) * v(conductance)

.endif

.control
set num_threads=1
let supply = @vddl[dc]
let mid = supply / 2
let top = supply - 0.3
let index = 0

* BIAS CURRENTS
* A failed operating point leaves -1, which the script rejects through bias.txt.
let cp_current = -1
let c2c_current = -1
op
let cp_current = i(Vsense_cp)
let c2c_current = i(Vsense_c2c)
echo "cp_a c2c_a" > bias.txt
echo "$&cp_current $&c2c_current" >> bias.txt
alterparam bias_run = 0
alterparam cp_current = $&cp_current
alterparam c2c_current = $&c2c_current
reset
setplot const

* CONVERTER DELAY
* Two runs to cycle 17, where the converter's delay has settled: after the 8 warm-up cycles it still
* moved by 2 to 3 ps over the next few cycles. The first takes the delay from ref to fb at cycle 17,
* which has zero skew, with fb late by that delay. fb's edge also depends on what the pfd is doing
* when it comes, so the second run, with fb advanced by the first delay, adds what is left of the
* skew there. The sum is taken off every fb pulse of the held runs, so that the schedule's skews hold
* at the pfd. A failed measure leaves -1, which the script rejects through advance.txt.
alter @vforce[dc] = $&mid
let delay = 0
let pass = 0
let ref_edge = -1
let fb_edge = -1
let opening = 0
while pass < 2
  tran 10p $&converter_stop 0 40p
  let ref_edge = -1
  let fb_edge = -1
  meas tran ref_edge when v(ref)=$&mid rise=26
  let opening = ref_edge - 0.5 / 350e6
  meas tran fb_edge when v(fb)=$&mid rise=1 td=$&opening
  if ref_edge > 0 & fb_edge > 0 & delay >= 0
    let delay = delay + fb_edge - ref_edge
  else
    let delay = -1
  end
  alterparam advance = $&delay
  reset
  let pass = pass + 1
end
echo "$&delay" > advance.txt

* HELD RUNS
* The run at vmid goes on through the dn-only state and the restart after en.
echo "run vctrl_v" > held.txt
foreach held $&mid 0.3 $&top
  alter @vforce[dc] = $held
  if index = 0
    tran 10p $&recovery_stop 0 40p
  else
    tran 10p $&held_stop 0 40p
  end
  set run_index = "$&index"
  wrdata charge{$run_index}.dat v(ref) v(fb) v(up) v(dn) v(en) v(pump_out) i(Vsense) i(Vpump)
  echo "$run_index $held" >> held.txt
  let index = index + 1
end
.endc
.end
