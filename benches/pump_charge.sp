Charge pump charge against phase error

.param period={1/350e6}
.param first=0.8n
.param long=1.1n
.param ten={period/36}
.param thirty={period/12}
.options method=trap

* SKEW SCHEDULE
* fb against ref in each cycle. Cycles 3 and 5 hold up and then dn on alone with the filter pinned,
* which gives the pump currents. From cycle 7 the filter is free, and the skews of 10 and 30 degrees
* alternate with zero. fb runs on at zero skew from cycle 18.
.param skew0=0 skew1=0 skew2=0 skew3={long} skew4=0 skew5={-long} skew6=0 skew7=0 skew8={ten}
.param skew9=0 skew10={-ten} skew11=0 skew12={thirty} skew13=0 skew14={-thirty} skew15=0 skew16=0
.param skew17=0

* RECOVERY SCHEDULE
* ref stops after cycle 19 and returns in cycle 125, so dn stays on alone for 105 cycles (300 ns).
* en is low from the middle of cycle 136 to the middle of cycle 147.
.param quiet_start={first+19.75*period}
.param quiet_stop={first+124.75*period}
.param free_at={first+6.5*period}
.param pin_again={first+19.6*period}
.param free_again={first+125.4*period}
.param off_at={first+136.5*period}
.param on_at={first+147.5*period}
.param held_stop={first+18*period}
.param recovery_stop={first+158*period}
.csparam held_stop={held_stop}
.csparam recovery_stop={recovery_stop}

* SUPPLIES
Vddl vddl 0 {vddl}
Vpump vddl pump_supply 0

* PUMP BIAS
Iibias vddl ibias 50u
Vmid vmid 0 {vddl/2}

* CLOCKS
* Edges of 60 ps through 100 Ohm into the pfd's gates. ref is a steady clock gated off during the
* dn-only state, and fb is one pulse a cycle of the schedule in series with a clock from cycle 18.
* The scheduled fb pulses are a quarter period long, because after a late edge of 1.1 ns a half-period
* pulse leaves the pfd's arm node too little time to recharge before the next edge.
Vclock clock 0 pulse(0 1 {first} 60p 60p {period/2-60p} {period})
Vgate gate 0 pwl(0 1 {quiet_start} 1 {quiet_start+50p} 0 {quiet_stop} 0 {quiet_stop+50p} 1)
Bref ref_source 0 V = {vddl} * v(clock) * v(gate)
Vfb0 fb_step1 0 pulse(0 {vddl} {first+0*period+skew0} 60p 60p {period/4} 1)
Vfb1 fb_step2 fb_step1 pulse(0 {vddl} {first+1*period+skew1} 60p 60p {period/4} 1)
Vfb2 fb_step3 fb_step2 pulse(0 {vddl} {first+2*period+skew2} 60p 60p {period/4} 1)
Vfb3 fb_step4 fb_step3 pulse(0 {vddl} {first+3*period+skew3} 60p 60p {period/4} 1)
Vfb4 fb_step5 fb_step4 pulse(0 {vddl} {first+4*period+skew4} 60p 60p {period/4} 1)
Vfb5 fb_step6 fb_step5 pulse(0 {vddl} {first+5*period+skew5} 60p 60p {period/4} 1)
Vfb6 fb_step7 fb_step6 pulse(0 {vddl} {first+6*period+skew6} 60p 60p {period/4} 1)
Vfb7 fb_step8 fb_step7 pulse(0 {vddl} {first+7*period+skew7} 60p 60p {period/4} 1)
Vfb8 fb_step9 fb_step8 pulse(0 {vddl} {first+8*period+skew8} 60p 60p {period/4} 1)
Vfb9 fb_step10 fb_step9 pulse(0 {vddl} {first+9*period+skew9} 60p 60p {period/4} 1)
Vfb10 fb_step11 fb_step10 pulse(0 {vddl} {first+10*period+skew10} 60p 60p {period/4} 1)
Vfb11 fb_step12 fb_step11 pulse(0 {vddl} {first+11*period+skew11} 60p 60p {period/4} 1)
Vfb12 fb_step13 fb_step12 pulse(0 {vddl} {first+12*period+skew12} 60p 60p {period/4} 1)
Vfb13 fb_step14 fb_step13 pulse(0 {vddl} {first+13*period+skew13} 60p 60p {period/4} 1)
Vfb14 fb_step15 fb_step14 pulse(0 {vddl} {first+14*period+skew14} 60p 60p {period/4} 1)
Vfb15 fb_step16 fb_step15 pulse(0 {vddl} {first+15*period+skew15} 60p 60p {period/4} 1)
Vfb16 fb_step17 fb_step16 pulse(0 {vddl} {first+16*period+skew16} 60p 60p {period/4} 1)
Vfb17 fb_step18 fb_step17 pulse(0 {vddl} {first+17*period+skew17} 60p 60p {period/4} 1)
Vfbclock fb_source fb_step18 pulse(0 {vddl} {first+18*period} 60p 60p {period/2-60p} {period})
Rref ref_source ref 100
Rfb fb_source fb 100
Cwref ref 0 5f    ; 50 um from the reference input
Cwfb fb 0 5f      ; 50 um from cml2cmos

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

.control
set num_threads=1
let supply = @vddl[dc]
let mid = supply / 2
let top = supply - 0.3
let index = 0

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
