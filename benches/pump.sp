Charge pump balance and reference spur

.param period={1/350e6}
.param first=0.8n
.param oscillator=1
.param sweep=1
.param lock=0
.param balance=0
.param rforce=100
.options method=trap

* SKEW SCHEDULE
* fb against ref in each reference cycle of the held runs. Cycles 0 and 1 hold dn and then up on
* alone, 2 to 8 bracket the balance with zero phase in cycle 6, 9 to 17 step up's width across the
* far threshold with a clear in every cycle, and cycle 18 has no fb edge.
.param skew0=-700p skew1=700p skew2=-60p skew3=-30p skew4=-15p skew5=-5p
.param skew6=0 skew7=5p skew8=30p skew9=25p skew10=50p skew11=75p
.param skew12=100p skew13=125p skew14=150p skew15=175p skew16=200p skew17=225p

.include $ROOT/blocks/vco.sp
.include $ROOT/blocks/coil_pi.sp
.include $ROOT/blocks/bias.sp
.include $ROOT/benches/tank_loads.sp

* SUPPLIES
Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}

* The oscillator runs alone in the lock point search and the loop blocks in the rest, because an
* idle copy of either would still cost its device evaluations at every time point.
.if (oscillator == 1)

* BIAS BLOCK
Vbias_en bias_en 0 {vddl}
Xbias bias_en ibias_vco ibias_pd ibias_qd ibias_spare ibias_spare ibias_spare ibias_spare ibias_spare ibias_spare
+ ibias_spare_low ibias_spare_low ibias_spare_low vbias vvar vmid vthr vdd vddl 0 bias
XMspare ibias_spare ibias_spare 0 0 sg13_lv_nmos w=30u l=0.5u ng=6            ; six unused outputs
XMspare_low ibias_spare_low ibias_spare_low 0 0 sg13_lv_nmos w=15u l=0.5u ng=3    ; three unused outputs
Cvmid vmid 0 14p           ; loop filter on hold

* OSCILLATOR CONTROLS
* Trim code 16 is mid range. The control block sets the band.
Vtune tune 0 {vddl/2}
Vband0 band0 0 0
Vband1 band1 0 0
Vband2 band2 0 0
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0
Vtrim3 trim3 0 0
Vtrim4 trim4 0 {vddl}

* OSCILLATOR AND TANK LOADS
Xcoil tp tn vdd 0 coil_pi
Xvco tp tn tune vvar band0 band1 band2 trim0 trim1 trim2 trim3 trim4 ibias_vco vbias vdd vddl 0 vco
Xloads tp tn vthr vbias bias_en amp_hi ibias_pd ibias_qd vdd vddl 0 tank_loads
Ikick tn tp pulse(0 3m 0 10p 10p 30p 1)

.else

* PUMP BIAS
Iibias vddl ibias 50u
Vmid vmid 0 {vddl/2}

* CLOCKS
* Edges of 60 ps through 100 Ohm into the pfd's gates. The fb source is one pulse per cycle of the
* schedule in series with a steady clock at the balance skew, and sweep or lock picks one of them.
Vref ref_source 0 pulse(0 {vddl} {first} 60p 60p {period/2-60p} {period})
Vfb0 fb_step1 0 pulse(0 {sweep*vddl} {first+0*period+skew0} 60p 60p {period/2-60p} 1)
Vfb1 fb_step2 fb_step1 pulse(0 {sweep*vddl} {first+1*period+skew1} 60p 60p {period/2-60p} 1)
Vfb2 fb_step3 fb_step2 pulse(0 {sweep*vddl} {first+2*period+skew2} 60p 60p {period/2-60p} 1)
Vfb3 fb_step4 fb_step3 pulse(0 {sweep*vddl} {first+3*period+skew3} 60p 60p {period/2-60p} 1)
Vfb4 fb_step5 fb_step4 pulse(0 {sweep*vddl} {first+4*period+skew4} 60p 60p {period/2-60p} 1)
Vfb5 fb_step6 fb_step5 pulse(0 {sweep*vddl} {first+5*period+skew5} 60p 60p {period/2-60p} 1)
Vfb6 fb_step7 fb_step6 pulse(0 {sweep*vddl} {first+6*period+skew6} 60p 60p {period/2-60p} 1)
Vfb7 fb_step8 fb_step7 pulse(0 {sweep*vddl} {first+7*period+skew7} 60p 60p {period/2-60p} 1)
Vfb8 fb_step9 fb_step8 pulse(0 {sweep*vddl} {first+8*period+skew8} 60p 60p {period/2-60p} 1)
Vfb9 fb_step10 fb_step9 pulse(0 {sweep*vddl} {first+9*period+skew9} 60p 60p {period/2-60p} 1)
Vfb10 fb_step11 fb_step10 pulse(0 {sweep*vddl} {first+10*period+skew10} 60p 60p {period/2-60p} 1)
Vfb11 fb_step12 fb_step11 pulse(0 {sweep*vddl} {first+11*period+skew11} 60p 60p {period/2-60p} 1)
Vfb12 fb_step13 fb_step12 pulse(0 {sweep*vddl} {first+12*period+skew12} 60p 60p {period/2-60p} 1)
Vfb13 fb_step14 fb_step13 pulse(0 {sweep*vddl} {first+13*period+skew13} 60p 60p {period/2-60p} 1)
Vfb14 fb_step15 fb_step14 pulse(0 {sweep*vddl} {first+14*period+skew14} 60p 60p {period/2-60p} 1)
Vfb15 fb_step16 fb_step15 pulse(0 {sweep*vddl} {first+15*period+skew15} 60p 60p {period/2-60p} 1)
Vfb16 fb_step17 fb_step16 pulse(0 {sweep*vddl} {first+16*period+skew16} 60p 60p {period/2-60p} 1)
Vfb17 fb_step18 fb_step17 pulse(0 {sweep*vddl} {first+17*period+skew17} 60p 60p {period/2-60p} 1)
Vfblock fb_source fb_step18 pulse(0 {lock*vddl} {first+balance} 60p 60p {period/2-60p} {period})
Rref ref_source ref 100
Rfb fb_source fb 100
Cwref ref 0 5f    ; 50 um from the reference input
Cwfb fb 0 5f      ; 50 um from cml2cmos

* CONTROL LEVELS
* clr pulses once a cycle from cycle 8 on, 1.4 ns after the ref edge, as the logic's clear would.
Ven en_source 0 {vddl}
Ren en_source en 1k
Vclr clr_source 0 pulse(0 {sweep*vddl} {first+8*period+1.4n} 100p 100p 1n {period})
Rclr clr_source clr 1k
Vhold hold_source 0 0
Rhold hold_source hold 1k
Vcode0 code0_source 0 {vddl}
Rcode0 code0_source cp_code0 1k
Rcode1 0 cp_code1 1k

* LOOP BLOCKS
Xpfd ref fb up upb dn dnb far clr vddl 0 pfd
Xcp up upb dn dnb pump_out ibias en cp_code0 cp_code1 vddl 0 cp
Vsense pump_out filter_in 0
Xlpf filter_in vctrl hold vmid 0 lpf
Clogic far 0 3f           ; logic input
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
* Every vector is made here, before the first run, so that it outlives the runs' own plots.
let supply = @vddl[dc]
let mid = supply / 2
let top = supply - 0.3
let target = 31 * 350e6
let band = 3
let best_band = -1
let best_error = 1e30
let best_frequency = 0
let last_error = 0
let steps = 0
let span = -1
let frequency = 0
let error = 0
let estimate = 0
let low = 0
let high = 0
let index = 0

* LOCK POINT SEARCH
* The band is stepped from band 3 at vmid toward 10.85 GHz, as the logic's search does, and the band
* nearest the target is kept. A band within 80 MHz needs no neighbour run, because bands lie at least
* 160 MHz apart. A failed measure leaves span at -1, which the script rejects through search.txt.
echo "band_code frequency_hz" > search.txt
alter vtune dc = mid
while steps < 8
  alter vband0 dc = supply * (band - 2 * floor(band / 2))
  alter vband1 dc = supply * (floor(band / 2) - 2 * floor(band / 4))
  alter vband2 dc = supply * floor(band / 4)
  tran 1.6p 1.8n 0 1.6p
  let swing = v(tp) - v(tn)
  let span = -1
  meas tran span trig swing val=0 rise=1 td=0.6n targ swing val=0 rise=11 td=0.6n
  let frequency = 10 / span
  echo "$&band $&frequency" >> search.txt
  if span <= 0
    break
  end
  let error = frequency - target
  if abs(error) < best_error
    let best_band = band
    let best_error = abs(error)
    let best_frequency = frequency
  end
  if abs(error) < 80e6
    break
  end
  if steps > 0 & error * last_error < 0
    break
  end
  if error > 0
    let band = band + 1
  else
    let band = band - 1
  end
  if band < 0 | band > 7
    break
  end
  let last_error = error
  let steps = steps + 1
end

* LOCK VOLTAGE AND GAIN
* Two runs 0.1 V apart around the lock voltage that a gain of 800 MHz/V predicts give the local gain.
* The script checks that the lock voltage lies near them and inside the window.
let band = best_band
alter vband0 dc = supply * (band - 2 * floor(band / 2))
alter vband1 dc = supply * (floor(band / 2) - 2 * floor(band / 4))
alter vband2 dc = supply * floor(band / 4)
let estimate = mid + (target - best_frequency) / 800e6
if estimate > top - 0.05
  let estimate = top - 0.05
end
if estimate < 0.35
  let estimate = 0.35
end
let low = estimate - 0.05
let high = estimate + 0.05
alter vtune dc = low
tran 1.6p 1.8n 0 1.6p
wrdata oscillator_low.dat v(tp) v(tn)
alter vtune dc = high
tran 1.6p 1.8n 0 1.6p
wrdata oscillator_high.dat v(tp) v(tn)
echo "band_code low_v high_v window_low_v window_high_v" > tune.txt
echo "$&best_band $&low $&high 0.3 $&top" >> tune.txt
alterparam oscillator = 0
reset

* HELD RUNS
* vctrl is held at vmid and at both window ends. Each run starts from the pump's operating point
* with both switches off, which gives the leakage at vctrl, then holds dn and up on alone. The run
* at vmid goes on with the balance, zero phase and far cycles of the schedule.
echo "run vctrl_v" > held.txt
foreach held $&mid 0.3 $&top
  alter @vforce[dc] = $held
  if index = 0
    tran 10p 55.2n 0 40p
  else
    tran 10p 4.8n 0 40p
  end
  set run_index = "$&index"
  wrdata held{$run_index}.dat v(ref) v(fb) v(up) v(upb) v(dn) v(dnb) v(far) v(clr) i(Vsense)
  echo "$run_index $held" >> held.txt
  let index = index + 1
end

* RIPPLE AT LOCK
* The steady fb clock sits at the balance skew that the script found in cycles 2 to 8.
shell PYTHONPATH=$ROOT python3 -m measure.spur --balance .
set balance = `cat balance.txt`
alterparam sweep = 0
alterparam lock = 1
alterparam balance = $balance
alterparam rforce = 10e6
reset
tran 10p 11.8n 0 40p
wrdata ripple.dat v(vctrl) v(ref) v(fb) i(Vsense) v(up) v(dn)
.endc
.end
