osc bench: vco with its coil and loads over bands, window and trim search

.include $ROOT/blocks/quad_div2.sp

* SUPPLIES
Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}

* BIAS AS THE BIAS BLOCK GIVES IT
Ibias_vco vdd ibias_vco 50u
Ibias_peak vdd ibias_peak 50u
Ibias_quad vdd ibias_quad 50u
Ireplica vdd replica 40u
XQreplica replica replica 0 0 npn13G2 Nx=1
Vbias_offset vbias replica 0.30       ; vbias one VBE plus 0.30 V
Vvar vvar 0 1.30                      ; band-gap level
Rthr_top vdd vthr 64k                 ; vthr tap 0.36 from vbias toward vdd
Rthr_bottom vthr vbias 36k
Cthr vthr 0 0.5p                      ; bias block decoupling

* CONTROLS
Vctrl vctrl 0 0.6
Ven en 0 {vddl}
Vband0 band0 0 0
Vband1 band1 0 0
Vband2 band2 0 0
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0
Vtrim3 trim3 0 0
Vtrim4 trim4 0 0

* TANK
Xcoil tp tn vdd 0 coil_pi
Xdut tp tn vctrl vvar band0 band1 band2 trim0 trim1 trim2 trim3 trim4 ibias_vco vbias vdd vddl 0 vco

* LOADS ON THE TANK
Xpeak tp tn vthr vbias en amp_hi ibias_peak vdd vddl 0 peakdet
Xquad tp tn ip in qp qn ibias_quad vdd 0 quad_div2
* The first prescaler cell is its input admittance at 10.7 GHz (sizing/vco.py, ac run at tt),
* because the whole cell would add about 70% to the run time of every point.
Cpresc_p tp 0 34f          ; its conductance is negligible
Cpresc_n tn 0 34f          ; its conductance is negligible
Cbuffer_ip ip 0 20f        ; lo_buf input
Cbuffer_in in 0 20f        ; lo_buf input
Cbuffer_qp qp 0 20f        ; lo_buf input
Cbuffer_qn qn 0 20f        ; lo_buf input

* START-UP KICK
Ikick tn tp pulse(0 3m 0 10p 10p 30p 1)

.control
set num_threads=1
let vddl_level = @vddl[dc]
let window_low = 0.3
let window_mid = vddl_level / 2
let window_high = vddl_level - 0.3
let step_index = 0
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
    if step_index = 0
      let tank_inductance = 2 * @l.xcoil.lhalf_a[inductance]
      let tail_capacitance = @c.xdut.xctail.c1[capacitance]
      echo "setup $&window_low $&window_mid $&window_high $&tank_inductance $&tail_capacitance $&vddl_level" >> osc_record.txt
      let run_points = length(time)
      echo "points $&run_points" >> osc_record.txt
      rusage trantime >> osc_record.txt
    end
    let amp_hi_end = -1
    meas tran amp_hi_end avg v(amp_hi) from=1.7n to=1.8n
    echo "step $&band $&trial $&amp_hi_end" >> osc_record.txt
    let step_index = step_index + 1
    set trial_text = $&trial
    wrdata osc_b{$band_text}_t{$trial_text}_mid.dat v(tp) v(tn) v(xdut.base_p) v(xdut.base_n) v(xdut.tail)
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
    wrdata osc_b{$band_text}_t0_mid.dat v(tp) v(tn) v(xdut.base_p) v(xdut.base_n) v(xdut.tail)
  end
  alter Vctrl dc = window_low
  tran 1.6p 1.8n 0 1.6p
  wrdata osc_b{$band_text}_low.dat v(tp) v(tn) v(xdut.base_p) v(xdut.base_n) v(xdut.tail)
  alter Vctrl dc = window_high
  tran 1.6p 1.8n 0 1.6p
  wrdata osc_b{$band_text}_high.dat v(tp) v(tn) v(xdut.base_p) v(xdut.base_n) v(xdut.tail)
  let band = band + 1
end

echo "done" >> osc_record.txt
.endc
.end
