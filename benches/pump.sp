pfd, charge pump and loop filter at lock, static phase, ripple and spur

.param period={1/350e6}
.param first=0.8n
.param oscillator=1
.param sweep=1
.param lock=0
.param balance=0
.param rforce=100
.options method=trap

* SKEW SCHEDULE
* fb against ref in each reference cycle of the held runs, the same list as in the control block.
* The first two hold dn and then up on alone for 700 ps, the next five bracket the balance.
.param skew0=-700p skew1=700p
.param skew2=-150p skew3=-100p skew4=-50p skew5=0 skew6=50p

.include $ROOT/blocks/vco.sp
.include $ROOT/blocks/coil_pi.sp

* SUPPLIES
Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}

* The oscillator runs alone in the first two transients and the loop blocks in the rest, because
* an idle copy of either would still cost its device evaluations at every time point.
.if (oscillator == 1)

* OSCILLATOR BIAS
* As in the osc bench: vbias 0.3 V above an HBT diode, vvar 1.3 V. Band 3 puts 10.85 GHz near
* mid window at tt, and trim code 16 is mid range.
Ibias_vco vdd ibias_vco 50u
Ireplica vdd vbias_replica 40u
XQreplica vbias_replica vbias_replica 0 0 npn13G2 Nx=1
Vbias_offset vbias vbias_replica 0.30
Vvar vvar 0 1.30
Vtune tune 0 {vddl/2}
Vband0 band0 0 {vddl}
Vband1 band1 0 {vddl}
Vband2 band2 0 0
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0
Vtrim3 trim3 0 0
Vtrim4 trim4 0 {vddl}

* OSCILLATOR AND TANK LOADS
Xcoil tp tn vdd 0 coil_pi
Xvco tp tn tune vvar band0 band1 band2 trim0 trim1 trim2 trim3 trim4 ibias_vco vbias vdd vddl 0 vco
Cdivider_p tp 0 94f     ; quad_div2 input
Cdivider_n tn 0 94f     ; quad_div2 input
Cprescaler_p tp 0 15f   ; prescaler chain input
Cprescaler_n tn 0 15f   ; prescaler chain input
Ikick tn tp pulse(0 3m 0 10p 10p 30p 1)

.else

* PUMP BIAS
Iibias vddl ibias 50u
Vmid vmid 0 {vddl/2}

* CLOCKS
* Edges of 60 ps through 100 Ohm into the pfd's gates. The fb source is one pulse per cycle of the
* schedule in series with a steady clock at the balance skew, and sweep or lock picks one of them.
Vref ref_source 0 pulse(0 {vddl} {first} 60p 60p {period/2-60p} {period})
Vfb0 fb_step1 0 pulse(0 {sweep*vddl} {first+skew0} 60p 60p {period/2-60p} 1)
Vfb1 fb_step2 fb_step1 pulse(0 {sweep*vddl} {first+period+skew1} 60p 60p {period/2-60p} 1)
Vfb2 fb_step3 fb_step2 pulse(0 {sweep*vddl} {first+2*period+skew2} 60p 60p {period/2-60p} 1)
Vfb3 fb_step4 fb_step3 pulse(0 {sweep*vddl} {first+3*period+skew3} 60p 60p {period/2-60p} 1)
Vfb4 fb_step5 fb_step4 pulse(0 {sweep*vddl} {first+4*period+skew4} 60p 60p {period/2-60p} 1)
Vfb5 fb_step6 fb_step5 pulse(0 {sweep*vddl} {first+5*period+skew5} 60p 60p {period/2-60p} 1)
Vfb6 fb_step7 fb_step6 pulse(0 {sweep*vddl} {first+6*period+skew6} 60p 60p {period/2-60p} 1)
Vfblock fb_source fb_step7 pulse(0 {lock*vddl} {first+balance} 60p 60p {period/2-60p} {period})
Rref ref_source ref 100
Rfb fb_source fb 100
Cwref ref 0 5f    ; 50 um from the reference input
Cwfb fb 0 5f      ; 50 um from cml2cmos

* CONTROL LEVELS
Ven en_source 0 {vddl}
Ren en_source en 1k
Vclr clr_source 0 pulse(0 {vddl} {first+6*period+1.2n} 100p 100p 1n 1)
Rclr clr_source clr 1k
Vhold hold_source 0 0
Rhold hold_source hold 1k

* LOOP BLOCKS
Xpfd ref fb up upb dn dnb far clr vddl 0 pfd
Rcode0 0 cp_code0 1k
Rcode1 0 cp_code1 1k
Xcp up upb dn dnb pump_out ibias en cp_code0 cp_code1 vddl 0 cp
Vsense pump_out filter_in 0
Xlpf filter_in vctrl hold vmid 0 lpf
Clogic far 0 3f     ; logic input
Cvaractor vctrl 0 200f    ; varactor sources and drains of the oscillator
.ic v(xpfd.up_q)=0 v(xpfd.dn_q)=0 v(xpfd.flag)=0

* VCTRL HOLD
* Pins the filter through 100 Ohm in the held runs. 10 MOhm sets only the operating
* point of the ripple run, where the pump's output has nothing else to hold it.
* 100 Ohm moves vctrl by 15 mV at most and keeps trap from ringing on the filter capacitors.
Vforce force 0 {vddl/2}
Rforce filter_in force {rforce}

.endif

.control
set num_threads=1
set failed = 0
let value = @vddl[dc]/2
set mid = "$&value"
let value = @vddl[dc] - 0.3
set top = "$&value"
let value = @vddl[dc]
set supply = "$&value"
let value = 1/350e6
set period = "$&value"
echo "skew_s charge_c" > charges.txt
echo "vctrl_v up_a down_a" > currents.txt

* OSCILLATOR GAIN
* Two short runs 0.1 V apart around mid window. The script takes the frequencies after 0.6 ns.
let low = $mid - 0.05
let high = $mid + 0.05
alter vtune dc = $&low
tran 1.6p 1.8n 0 1.6p
wrdata oscillator_low.dat v(tp) v(tn)
alter vtune dc = $&high
tran 1.6p 1.8n 0 1.6p
wrdata oscillator_high.dat v(tp) v(tn)
echo "low_v high_v" > tune.txt
echo "$&low $&high" >> tune.txt
alterparam oscillator = 0
reset

* HELD RUNS
* One run for each held vctrl gives the down and the up current, averaged from 300 to 550 ps into
* the 700 ps in which each is on alone. The replica loop drifts by up to 3 % of Icp over that time,
* which these currents include. At mid the run goes on with the balance cycles, a clear pulse,
* and one cycle without an fb edge, in which far must rise. A failed meas keeps the sentinel,
* which sets failed.
set found = 0
set balance = 0
foreach held $mid 0.3 $top
  alter @vforce[dc] = $held
  if $held = $mid
    set length = 23.4e-9
  else
    set length = 4.8e-9
  end
  tran 10p $length 0 40p

  let down_edge = 1e30
  let up_edge = 1e30
  meas tran down_edge when v(dn)=$mid rise=1
  meas tran up_edge when v(up)=$mid rise=1 from=$period
  let down_current = 1e30
  let up_current = 1e30
  if down_edge < 1e29 & up_edge < 1e29
    let start = down_edge + 300e-12
    let stop = start + 250e-12
    meas tran down_current avg i(Vsense) from=$&start to=$&stop
    let start = up_edge + 300e-12
    let stop = start + 250e-12
    meas tran up_current avg i(Vsense) from=$&start to=$&stop
    * a window past the end averages to zero without an error
    if stop > $length
      set failed = 1
    end
  end
  if down_current > 1e29 | up_current > 1e29
    set failed = 1
  end
  echo "$held $&up_current $&down_current" >> currents.txt

  if $held = $mid
    set cycle = 2
    foreach skew -150e-12 -100e-12 -50e-12 0 50e-12
      let start = 0.05e-9 + $cycle*$period
      let stop = start + $period
      let charge = 1e30
      meas tran charge integ i(Vsense) from=$&start to=$&stop
      if charge > 1e29
        set failed = 1
      end
      echo "$skew $&charge" >> charges.txt

      * balance, linear between the two cycles whose charges change sign
      if $cycle > 2
        let crossing = ($last_charge)*charge
        if crossing <= 0 & $found = 0
          let value = $last_skew - ($last_charge)*(($skew) - ($last_skew))/(charge - ($last_charge))
          set balance = "$&value"
          set found = 1
        end
      end
      set last_skew = $skew
      set last_charge = "$&charge"
      let value = $cycle + 1
      set cycle = "$&value"
    end

    let start = 0.05e-9 + 7*$period
    let lone_edge = 1e30
    let far_edge = 1e30
    meas tran lone_edge when v(up)=$mid rise=1 from=$&start
    meas tran far_edge when v(far)=$mid rise=1 from=$&start
    if far_edge > 1e29 | lone_edge > 1e29
      set failed = 1
    end
    echo "up_edge_s far_edge_s" > far.txt
    echo "$&lone_edge $&far_edge" >> far.txt
  end
end
if $found = 0
  echo "no sign change of the charge over the balance cycles"
  set failed = 1
end

* RIPPLE AT LOCK
alterparam sweep = 0
alterparam lock = 1
alterparam balance = $balance
alterparam rforce = 10e6
reset
tran 10p 11.8n 0 40p
wrdata ripple.dat v(vctrl) v(ref) v(fb) i(Vsense) v(up) v(dn)

if $failed = 1
  echo "pump_measure_failed = 1"
  echo "failed" > failed.txt
end
.endc
.end
