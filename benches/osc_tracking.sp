VCO trim tracking from 105 C down to -40 C

.include $ROOT/benches/tank_loads.sp
.include $ROOT/benches/osc_tank.sp

.control
set num_threads=1
let vddl_level = @vddl[dc]
let window_low = 0.3
let window_mid = vddl_level / 2
let window_high = vddl_level - 0.3
let band = 4
let steps = 10
let hot = 105
let cold = -40
let total_points = 0

* Every vector that the loops carry is made here, before the first analysis, because one made
* later lives in that analysis' plot and is gone after the next.
let code = 0
let bit = 16
let trial = 0
let step = 0
let temperature = hot
let walking = 0
echo "start" > tracking_record.txt
echo "setup $&band $&steps $&hot $&cold $&vddl_level" >> tracking_record.txt

alter Vband0 dc = vddl_level * (band - 2 * floor(band / 2))
alter Vband1 dc = vddl_level * (floor(band / 2) - 2 * floor(band / 4))
alter Vband2 dc = vddl_level * floor(band / 4)
alter Vctrl dc = window_mid

* TRIM SEARCH AT 105 C
* ngspice holds one temperature through an analysis, so each step of the sweep is a run of its own
* at the option temp that the control block sets. A failed measure leaves -1, which the script rejects.
* amp_hi is read after 1.8 ns, where the logic waits 366 ns. Near the threshold the peak detector's
* comparator can still be turning over then, so a decision may read low where the logic sees high.
option temp = $&hot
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
  echo "search $&trial $&amp_hi_end" >> tracking_record.txt
  if amp_hi_end < vddl_level / 2
    let code = trial
  end
  let bit = floor(bit / 2)
end
echo "code $&code" >> tracking_record.txt

* COOLING IN STEPS
* Step 0 stays at 105 C. Each step starts from the code that the previous one held and lowers it
* while amp_hi reads high, as the tracking does every 32 clock cycles while the die cools.
while step <= steps
  let temperature = hot - (hot - cold) * step / steps
  option temp = $&temperature
  set step_text = $&step
  alter Vctrl dc = window_mid
  let walking = 1
  while walking > 0
    alter Vtrim0 dc = vddl_level * (code - 2 * floor(code / 2))
    alter Vtrim1 dc = vddl_level * (floor(code / 2) - 2 * floor(code / 4))
    alter Vtrim2 dc = vddl_level * (floor(code / 4) - 2 * floor(code / 8))
    alter Vtrim3 dc = vddl_level * (floor(code / 8) - 2 * floor(code / 16))
    alter Vtrim4 dc = vddl_level * floor(code / 16)
    tran 1.6p 1.8n 0 1.6p
    let total_points = total_points + length(time)
    let amp_hi_end = -1
    meas tran amp_hi_end avg v(amp_hi) from=1.7n to=1.8n
    echo "track $&step $&temperature $&code $&amp_hi_end" >> tracking_record.txt
    set code_text = $&code
    wrdata tracking_s{$step_text}_t{$code_text}_mid.dat v(tp) v(tn) v(xdut.base_p) v(xdut.base_n) v(xdut.tail) v(vbias)
    if amp_hi_end >= vddl_level / 2 & code > 0
      let code = code - 1
    else
      let walking = 0
    end
  end

* WINDOW ENDS AT THE HELD CODE
  alter Vctrl dc = window_low
  tran 1.6p 1.8n 0 1.6p
  let total_points = total_points + length(time)
  wrdata tracking_s{$step_text}_low.dat v(tp) v(tn) v(xdut.base_p) v(xdut.base_n) v(xdut.tail) v(vbias)
  alter Vctrl dc = window_high
  tran 1.6p 1.8n 0 1.6p
  let total_points = total_points + length(time)
  wrdata tracking_s{$step_text}_high.dat v(tp) v(tn) v(xdut.base_p) v(xdut.base_n) v(xdut.tail) v(vbias)
  echo "held $&step $&temperature $&code" >> tracking_record.txt
  let step = step + 1
end

echo "points $&total_points" >> tracking_record.txt
rusage trantime >> tracking_record.txt
echo "done" >> tracking_record.txt
.endc
.end
