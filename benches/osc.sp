VCO tuning and trim search

.include $ROOT/benches/tank_loads.sp
.include $ROOT/benches/osc_tank.sp

.control
set num_threads=1
let vddl_level = @vddl[dc]
let window_low = 0.3
let window_mid = vddl_level / 2
let window_high = vddl_level - 0.3
let total_points = 0
echo "start" > osc_record.txt

* BANDS
let band = 0
while band < 8
  alter Vband0 dc = vddl_level * (band - 2 * floor(band / 2))
  alter Vband1 dc = vddl_level * (floor(band / 2) - 2 * floor(band / 4))
  alter Vband2 dc = vddl_level * floor(band / 4)
  set band_text = $&band
  alter Vctrl dc = window_mid

* TRIM SEARCH AS THE LOGIC RUNS IT
* A failed measure leaves -1 in the step record, which the script rejects.
  let code = 0
  let bit = 16
  while bit >= 1
    let trial = code + bit
    alter Vtrim0 dc = vddl_level * (trial - 2 * floor(trial / 2))
    alter Vtrim1 dc = vddl_level * (floor(trial / 2) - 2 * floor(trial / 4))
    alter Vtrim2 dc = vddl_level * (floor(trial / 4) - 2 * floor(trial / 8))
    alter Vtrim3 dc = vddl_level * (floor(trial / 8) - 2 * floor(trial / 16))
    alter Vtrim4 dc = vddl_level * floor(trial / 16)
    tran 1.6p 1.8n 0 1.6p
    let total_points = total_points + length(time)
    let amp_hi_end = -1
    meas tran amp_hi_end avg v(amp_hi) from=1.7n to=1.8n
    echo "step $&band $&trial $&amp_hi_end" >> osc_record.txt
    set trial_text = $&trial
    wrdata osc_b{$band_text}_t{$trial_text}_mid.dat v(tp) v(tn) v(xdut.base_p) v(xdut.base_n) v(xdut.tail) v(vbias)
    if amp_hi_end < vddl_level / 2
      let code = trial
    end
    let bit = floor(bit / 2)
  end
  echo "code $&band $&code" >> osc_record.txt

* WINDOW ENDS AT THE PICKED CODE
  alter Vtrim0 dc = vddl_level * (code - 2 * floor(code / 2))
  alter Vtrim1 dc = vddl_level * (floor(code / 2) - 2 * floor(code / 4))
  alter Vtrim2 dc = vddl_level * (floor(code / 4) - 2 * floor(code / 8))
  alter Vtrim3 dc = vddl_level * (floor(code / 8) - 2 * floor(code / 16))
  alter Vtrim4 dc = vddl_level * floor(code / 16)
  if code = 0
    tran 1.6p 1.8n 0 1.6p
    let total_points = total_points + length(time)
    wrdata osc_b{$band_text}_t0_mid.dat v(tp) v(tn) v(xdut.base_p) v(xdut.base_n) v(xdut.tail) v(vbias)
  end
  alter Vctrl dc = window_low
  tran 1.6p 1.8n 0 1.6p
  let total_points = total_points + length(time)
  wrdata osc_b{$band_text}_low.dat v(tp) v(tn) v(xdut.base_p) v(xdut.base_n) v(xdut.tail) v(vbias)
  alter Vctrl dc = window_high
  tran 1.6p 1.8n 0 1.6p
  let total_points = total_points + length(time)
  wrdata osc_b{$band_text}_high.dat v(tp) v(tn) v(xdut.base_p) v(xdut.base_n) v(xdut.tail) v(vbias)
  let band = band + 1
end

* TAIL AT THE TOP CODE
* An operating point with the tank at rest. The tail then sits at vbias less a VBE, its lowest.
alter Vtrim0 dc = vddl_level
alter Vtrim1 dc = vddl_level
alter Vtrim2 dc = vddl_level
alter Vtrim3 dc = vddl_level
alter Vtrim4 dc = vddl_level
op
let tank_inductance = 2 * @l.xcoil.lhalf_a[inductance]
let tail_capacitance = @c.xdut.xctail.c1[capacitance]
let coupling_capacitance = @c.xdut.xccouple_p.c1[capacitance]
let rbase = 0.1 / -i(Vrbase)
echo "setup $&window_low $&window_mid $&window_high $&tank_inductance $&tail_capacitance $&vddl_level $&rbase $&coupling_capacitance" >> osc_record.txt
echo "points $&total_points" >> osc_record.txt
rusage trantime >> osc_record.txt
let top_current = i(Vcoil)
let top_tail = v(xdut.tail)
echo "top $&top_current $&top_tail" >> osc_record.txt

echo "done" >> osc_record.txt
.endc
.end
