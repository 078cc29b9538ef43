Reference spur at lock

.param period={1/350e6}
.param start=0.8n
.param oscillator=1
.options method=trap

* After the lock point search, one run holds the loop blocks at the oscillator's lock voltage:
* 8 warm-up cycles at zero source skew, in which the converter's delay is read, then one cycle at
* each skew of the balance sweep, placed at the pfd with that delay, and then the lock cycles at the
* balance with the filter free. The spur is the ripple of the last lock cycles through the
* oscillator's gain at the lock voltage. Each run of the mismatch samples makes all of this, so the
* held runs of the pfd's and the pump's timing are the detector bench's, which runs at the corners
* alone.

.include $ROOT/blocks/vco.sp
.include $ROOT/blocks/coil_pi.sp
.include $ROOT/blocks/bias.sp
.include $ROOT/benches/tank_loads.sp
.include $ROOT/blocks/cml2cmos.sp
.include $ROOT/blocks/div4.sp
.include $ROOT/blocks/edgemon.sp
.include $ROOT/benches/pfd_inputs.sp
.include $ROOT/benches/pump_bias.sp

.param cp_current=50u
.param c2c_current=50u

* SUPPLIES
Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}

* The oscillator runs alone in the lock point search and the loop blocks in the rest, because an
* idle copy of either would still cost its device evaluations at every time point. Between them an
* operating point of the bias block gives the loop blocks' bias currents at the corner.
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

.elseif (oscillator == 2)

Xpump_bias cp_bias cp_load c2c_bias c2c_load vdd vddl 0 pump_bias
Vsense_cp cp_bias cp_load 0
Vsense_c2c c2c_bias c2c_load 0

.else

* PUMP BIAS
* The bias block's currents at the corner, from its operating point after the lock point search.
Ibias_cp vddl ibias {cp_current}
Ibias_c2c vddl ibias_c2c {c2c_current}
Vmid vmid 0 {vddl/2}

* CLOCKS
* ref has 60 ps edges through 100 Ohm. fb comes from cml2cmos, driven by a CML stage like the
* prescaler's last cell, so the pfd sees the loop's slow fb edge. The control block moves the
* driver's gate pulse from cycle to cycle.
Vref ref_source 0 pulse(0 {vddl} {start} 60p 60p {period/2-60p} {period})
Vdrive drive_source 0 pulse(0 {vddl} {start} 60p 60p {period/4-60p} {period})
Rref ref_source ref 100
Rdrive drive_source drive 100

* FEEDBACK PATH AND REFERENCE LOADS
* The last prescaler cell and cml2cmos make fb from drive, as in the loop (the shared pfd inputs).
Xfbpath drive fb ibias_c2c vdd vddl 0 fb_path
Xrefloads ref vddl 0 ref_loads

* CONTROL LEVELS
Ven en_source 0 {vddl}
Ren en_source en 1k
Vclr clr_source 0 0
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
* 100 Ohm pins the filter at the lock voltage through the warm-up and the sweep, and moves it by
* 15 mV at most. 10 MOhm, set for the lock cycles, leaves the filter free.
Vforce force 0 {vddl/2}
Rforce filter_in force 100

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
let origin = 0.8e-9              ; start, the first reference edge
let period = 1 / 350e6
let width = period / 4 - 60e-12
let halt = origin + 7.8 * period
let finish = origin + 28.8 * period
let cycle = 8
let rise = 0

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
* LOCK VOLTAGE
shell PYTHONPATH=$ROOT python3 -m measure.spur --vlock .
set vlock = `cat vlock.txt`

* BIAS CURRENTS
* A failed operating point leaves -1, which the script rejects through bias.txt.
alterparam oscillator = 2
reset
let cp_current = -1
let c2c_current = -1
op
let cp_current = i(Vsense_cp)
let c2c_current = i(Vsense_c2c)
echo "cp_a c2c_a" > bias.txt
echo "$&cp_current $&c2c_current" >> bias.txt
alterparam oscillator = 0
alterparam cp_current = $&cp_current
alterparam c2c_current = $&c2c_current
reset
setplot const
alter @vforce[dc] = $vlock

* WARM-UP AND CONVERTER DELAY
* The run stops 0.8 of a period after each reference edge from the eighth on, after the cycle's
* charge window and while drive is low, with its next edge at least 130 ps away even at the longest
* delay and the earliest skew, so that a moved gate pulse neither loses nor repeats an edge. The delay from ref to fb at the eighth edge
* places every later fb edge. A failed measure leaves -1, which the script rejects through
* advance.txt.
stop when time = $&halt
tran 10p $&finish 0 40p
let ref_edge = -1
let fb_edge = -1
let delay = -1
meas tran ref_edge when v(ref)=$&mid rise=8
let opening = ref_edge - 0.5 * period
meas tran fb_edge when v(fb)=$&mid rise=1 td=$&opening
if ref_edge > 0 & fb_edge > 0
  let delay = fb_edge - ref_edge
end
echo "$&delay" > advance.txt

* BALANCE SWEEP
* One reference cycle at each skew of fb against ref at the pfd, rising through the balance, as
* measure.spur's BALANCE_SKEWS_PS lists them.
foreach skew -60e-12 -40e-12 -25e-12 -15e-12 -5e-12 0 5e-12 15e-12 25e-12 40e-12 60e-12
  let rise = origin + $skew - delay
  alter @vdrive[pulse] = [ 0 $&supply $&rise 60e-12 60e-12 $&width $&period ]
  let halt = origin + (cycle + 0.8) * period
  stop when time = $&halt
  resume
  let cycle = cycle + 1
end
wrdata balance.dat v(ref) v(fb) i(Vsense)

* LOCK
* fb steady at the balance and the filter free for ten cycles, of which the script reads the last
* three: with twelve the ripple read 5% higher than with six at tt.
shell PYTHONPATH=$ROOT python3 -m measure.spur --balance .
set balance = `cat balance.txt`
let rise = origin + $balance - delay
alter @vdrive[pulse] = [ 0 $&supply $&rise 60e-12 60e-12 $&width $&period ]
alter rforce = 10e6
resume
wrdata ripple.dat v(vctrl) v(ref) v(fb) i(Vsense) v(up) v(dn)
.endc
.end
