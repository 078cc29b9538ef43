Phase detector and pump timing, balance and static phase error

.param period={1/350e6}
.param start=0.8n
.param warm=8
.param first={start+warm*period}
.param advance=0
.param oscillator=1
.param sweep=1
.param lock=0
.param balance=0
.param rforce=100
.options method=trap

* SKEW SCHEDULE
* fb against ref at the pfd in each reference cycle of the held runs, after 8 warm-up cycles at
* zero skew that let cml2cmos's input coupling settle. Cycles 0 and 1 hold dn and then up on alone,
* 2 to 18 span the balance from -130 to +130 ps with zero phase in cycle 10, 19 to 27 step up's
* width across the far threshold with a clear in every cycle from 18 on, and cycle 28 has no fb edge.
* advance is the delay from the driver's gate to fb, which the first run measures.
.param skew0=-700p skew1=700p skew2=-130p skew3=-105p skew4=-80p skew5=-60p
.param skew6=-40p skew7=-25p skew8=-15p skew9=-5p skew10=0 skew11=5p
.param skew12=15p skew13=25p skew14=40p skew15=60p skew16=80p skew17=105p
.param skew18=130p skew19=25p skew20=50p skew21=75p skew22=100p skew23=125p
.param skew24=150p skew25=175p skew26=200p skew27=225p

.include $ROOT/blocks/vco.sp
.include $ROOT/blocks/coil_pi.sp
.include $ROOT/blocks/bias.sp
.include $ROOT/benches/tank_loads.sp
.include $ROOT/blocks/cml2cmos.sp
.include $ROOT/blocks/div4.sp
.include $ROOT/blocks/edgemon.sp
.include $ROOT/benches/pfd_inputs.sp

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
* ref has 60 ps edges through 100 Ohm. fb comes from cml2cmos, driven by a CML stage like the
* prescaler's last cell, so the pfd sees the loop's slow fb edge. The driver's gate takes the warm-up
* train, one pulse per schedule cycle and a steady clock at the balance skew in series, and sweep or
* lock picks the schedule or the steady clock.
Vref ref_source 0 pulse(0 {vddl} {start} 60p 60p {period/2-60p} {period})
Vwarm drive_step0 0 pulse(0 {sweep*vddl} {start-advance} 60p 60p {period/4-60p} {period} {warm})
Vfb0 drive_step1 drive_step0 pulse(0 {sweep*vddl} {first+0*period+skew0-advance} 60p 60p {period/4-60p} 1)
Vfb1 drive_step2 drive_step1 pulse(0 {sweep*vddl} {first+1*period+skew1-advance} 60p 60p {period/4-60p} 1)
Vfb2 drive_step3 drive_step2 pulse(0 {sweep*vddl} {first+2*period+skew2-advance} 60p 60p {period/4-60p} 1)
Vfb3 drive_step4 drive_step3 pulse(0 {sweep*vddl} {first+3*period+skew3-advance} 60p 60p {period/4-60p} 1)
Vfb4 drive_step5 drive_step4 pulse(0 {sweep*vddl} {first+4*period+skew4-advance} 60p 60p {period/4-60p} 1)
Vfb5 drive_step6 drive_step5 pulse(0 {sweep*vddl} {first+5*period+skew5-advance} 60p 60p {period/4-60p} 1)
Vfb6 drive_step7 drive_step6 pulse(0 {sweep*vddl} {first+6*period+skew6-advance} 60p 60p {period/4-60p} 1)
Vfb7 drive_step8 drive_step7 pulse(0 {sweep*vddl} {first+7*period+skew7-advance} 60p 60p {period/4-60p} 1)
Vfb8 drive_step9 drive_step8 pulse(0 {sweep*vddl} {first+8*period+skew8-advance} 60p 60p {period/4-60p} 1)
Vfb9 drive_step10 drive_step9 pulse(0 {sweep*vddl} {first+9*period+skew9-advance} 60p 60p {period/4-60p} 1)
Vfb10 drive_step11 drive_step10 pulse(0 {sweep*vddl} {first+10*period+skew10-advance} 60p 60p {period/4-60p} 1)
Vfb11 drive_step12 drive_step11 pulse(0 {sweep*vddl} {first+11*period+skew11-advance} 60p 60p {period/4-60p} 1)
Vfb12 drive_step13 drive_step12 pulse(0 {sweep*vddl} {first+12*period+skew12-advance} 60p 60p {period/4-60p} 1)
Vfb13 drive_step14 drive_step13 pulse(0 {sweep*vddl} {first+13*period+skew13-advance} 60p 60p {period/4-60p} 1)
Vfb14 drive_step15 drive_step14 pulse(0 {sweep*vddl} {first+14*period+skew14-advance} 60p 60p {period/4-60p} 1)
Vfb15 drive_step16 drive_step15 pulse(0 {sweep*vddl} {first+15*period+skew15-advance} 60p 60p {period/4-60p} 1)
Vfb16 drive_step17 drive_step16 pulse(0 {sweep*vddl} {first+16*period+skew16-advance} 60p 60p {period/4-60p} 1)
Vfb17 drive_step18 drive_step17 pulse(0 {sweep*vddl} {first+17*period+skew17-advance} 60p 60p {period/4-60p} 1)
Vfb18 drive_step19 drive_step18 pulse(0 {sweep*vddl} {first+18*period+skew18-advance} 60p 60p {period/4-60p} 1)
Vfb19 drive_step20 drive_step19 pulse(0 {sweep*vddl} {first+19*period+skew19-advance} 60p 60p {period/4-60p} 1)
Vfb20 drive_step21 drive_step20 pulse(0 {sweep*vddl} {first+20*period+skew20-advance} 60p 60p {period/4-60p} 1)
Vfb21 drive_step22 drive_step21 pulse(0 {sweep*vddl} {first+21*period+skew21-advance} 60p 60p {period/4-60p} 1)
Vfb22 drive_step23 drive_step22 pulse(0 {sweep*vddl} {first+22*period+skew22-advance} 60p 60p {period/4-60p} 1)
Vfb23 drive_step24 drive_step23 pulse(0 {sweep*vddl} {first+23*period+skew23-advance} 60p 60p {period/4-60p} 1)
Vfb24 drive_step25 drive_step24 pulse(0 {sweep*vddl} {first+24*period+skew24-advance} 60p 60p {period/4-60p} 1)
Vfb25 drive_step26 drive_step25 pulse(0 {sweep*vddl} {first+25*period+skew25-advance} 60p 60p {period/4-60p} 1)
Vfb26 drive_step27 drive_step26 pulse(0 {sweep*vddl} {first+26*period+skew26-advance} 60p 60p {period/4-60p} 1)
Vfb27 drive_step28 drive_step27 pulse(0 {sweep*vddl} {first+27*period+skew27-advance} 60p 60p {period/4-60p} 1)
Vfblock drive_source drive_step28 pulse(0 {lock*vddl} {start+balance-advance} 60p 60p {period/4-60p} {period})
Rref ref_source ref 100
Rdrive drive_source drive 100

* FEEDBACK PATH AND REFERENCE LOADS
* The last prescaler cell and cml2cmos make fb from drive, as in the loop (the shared pfd inputs).
Iconvert vdd ibias_c2c 50u
Xfbpath drive fb ibias_c2c vdd vddl 0 fb_path
Xrefloads ref vddl 0 ref_loads

* CONTROL LEVELS
* clr pulses once a cycle from cycle 18 on, 1.4 ns after the ref edge, as the logic's clear would.
Ven en_source 0 {vddl}
Ren en_source en 1k
Vclr clr_source 0 pulse(0 {sweep*vddl} {first+18*period+1.4n} 100p 100p 1n {period})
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
alterparam sweep = 0
alterparam lock = 1
reset

* CONVERTER DELAY
* The steady clock at zero source skew runs through the warm-up. The delay from ref to fb at the
* ninth edge is taken off every fb pulse of the held runs, so that the schedule's skews hold at the
* pfd. A failed measure leaves -1, which the script rejects through advance.txt.
tran 10p 26n 0 40p
let ref_edge = -1
let fb_edge = -1
let delay = -1
meas tran ref_edge when v(ref)=$&mid rise=9
let opening = ref_edge - 0.5 / 350e6
meas tran fb_edge when v(fb)=$&mid rise=1 td=$&opening
if ref_edge > 0 & fb_edge > 0
  let delay = fb_edge - ref_edge
end
echo "$&delay" > advance.txt
alterparam sweep = 1
alterparam lock = 0
alterparam advance = $&delay
reset

* HELD RUNS
* vctrl is held at vmid and at both window ends. Each run starts from the pump's operating point
* with both switches off, which gives the leakage at vctrl, then holds dn and up on alone. The run
* at vmid goes on with the balance, zero phase and far cycles of the schedule.
echo "run vctrl_v" > held.txt
foreach held $&mid 0.3 $&top
  alter @vforce[dc] = $held
  if index = 0
    tran 10p 106.6n 0 40p
  else
    tran 10p 27.8n 0 40p
  end
  set run_index = "$&index"
  wrdata held{$run_index}.dat v(ref) v(fb) v(up) v(upb) v(dn) v(dnb) v(far) v(clr) i(Vsense)
  echo "$run_index $held" >> held.txt
  let index = index + 1
end

* LOCK
* The steady fb clock sits at the balance skew that the script found in cycles 2 to 18, and the
* filter is free at the oscillator's lock voltage. The script takes the static phase error from the
* skew and the charge that the pump still delivers there.
shell PYTHONPATH=$ROOT python3 -m measure.detector --balance .
set balance = `cat balance.txt`
set vlock = `cat vlock.txt`
alterparam sweep = 0
alterparam lock = 1
alterparam balance = $balance
alterparam rforce = 10e6
reset
alter @vforce[dc] = $vlock
tran 10p 46n 0 40p
wrdata ripple.dat v(vctrl) v(ref) v(fb) i(Vsense) v(up) v(dn)
.endc
.end
