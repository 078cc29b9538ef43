Design failures
===============

Each note gives a failure met while designing a block, its cause and the fix that is now in the
design. The runs named are schematic runs at the corner given.

Oscillator, coil and peak detector
----------------------------------

Weak drive of the core pair
  With 30 fF coupling capacitors the base coupling ratio k was near 0.35. The loop gain at start-up was
  barely above one and the tank settled at 55 mV a side, far from Class-C operation. We raised the
  coupling capacitors to 52 fF. k is now near 0.6, which gives x = kA/VT near 6 at A = 0.25 V.

Tail current drifting after start-up
  The tail node steps up by about 0.1 V as the oscillation builds. Through the overlap capacitance of the
  wide DAC devices it lifted the mirror gate by 19 mV, which then relaxed through the 50 uA diode over
  about 4 ns. The amplitude overshot and drifted for several nanoseconds, longer than a bench run. We put a
  10 kOhm and 5 pF filter between the diode and the DAC gates, and the amplitude now settles within
  1.3 ns.

Squegging above the bound
  A trial with 5.4 pF of tail capacitance (60 um cmim) made the amplitude swing between 0.05 and 0.7 V with
  a period near 2.5 ns, while 1.95 pF settled. This agrees with the bound 2 Ctank / (k (1 - 2 I1(x) / (x I0(x))))
  of about 3 pF, and the drawn 1.95 pF keeps a margin near 1.6.

Peak detector too slow for the bench
  With 0.3 pF of hold capacitance and 5 uA of discharge, the follower approached the peak with a time
  constant of C VT / I, about 2 ns. At the end of a 1.8 ns search step the detector still read 50 mV low,
  so the search kept codes that forward biased the base-collector junctions by up to 48 mV at 105 C.
  We took the hold capacitor to 85 fF with 15 uA, and the detector now settles within 1 ns.

Follower offset against the threshold replica
  A follower that recharges the hold node conducts in short pulses, so its VBE is larger than that of a
  replica at the same mean current. With equal currents the trip point sat 20 to 60 mV of V_BC above the
  intended level and moved with temperature. We now run the replica at four times the hold current,
  and the vthr tap is 0.36 instead of the ideal 0.46.

Run time of RF MOS varactors
  The rfmode=1 variant of sg13_lv_nmos took 57% of the time of every point with eight varactors. We
  use the plain connection (rfmode=0) for the varactors, which changes the band edges by under 1%.

Bands too narrow at ss_hot
  With 4.2 um varactors the lowest band spanned 285 MHz over the 0.54 V window at ss_hot, short of the
  310 MHz that the band search needs. We widened the varactors to 4.8 um behind 143 fF and shrank the
  centre capacitors to keep the span, which gives 335 MHz at ss_hot. The gain per band rose to 620 to
  1005 MHz/V over the corners run so far.

Small amplitude at slow process, low supply and -40 C
  At ss_hot with the temperature set to -40 C, vdd - vbias was only about 0.2 V, because vbias sat
  0.30 V above one VBE. The trim left 0.06 V a side, under what the dividers need. vbias is now a fixed
  drop of about 0.39 V below vdd (twenty unit sinks through rppd from vdd, 5 pF to vdd), so the
  base-collector limit no longer moves with supply. The osc bench now leaves at least 156 mV a side at
  ss_hot and -40 C, and the project row amplitude_floor holds it above 150 mV.

Coil drawing current from vdd
  The coil's 4 kOhm substrate shunts were DC paths from the centre tap and drew 0.75 mA. Each end now
  has 13.15 fF of oxide over 351 Ohm of substrate, equal to the old shunt at 10.7 GHz. The sizing run
  gives Q 11.05 and no DC current.

Tail DAC short of its code
  The source switches of the DAC legs took their drop off each leg's gate voltage, about 14% of the leg
  current per 10 mV, so code 31 gave 2.33 mA instead of 2.8 mA. We moved the switches to the gate, and
  code 31 gives 2.84 mA at a 0.36 V tail (sizing run at tt).

vbias pull-down too weak for the new decoupling
  The 5 pF from vbias to vdd raised the off current of the bias start-up bench to 35.7 uA at ss_hot. We
  widened the pull-down to 4 um, and the off current is 159 nA. This was later replaced. With 50 pF
  from vbias to vdd the pull-down is now 40 um (see "vbias pull-down too weak for 50 pF" under Bias).

Base current read as reversed
  The first measure of the core's base current read -0.36 uA at tt and -40 C, because it took the
  resistor current alone while the base level still settled through the coupling capacitor. It now
  counts both over the last cycles, and the least figure is 0.18 uA (ff_cold, -40 C).

Bias noise through the tail mirror
  The first jitter estimate gave 1.18 to 1.39 ps at tt and ss_hot, almost all of it the band-gap core's
  current noise. The vco's gate filter (10 kOhm, 5 pF, 3.2 MHz) passed it where the loop no longer
  suppresses it, and the oscillator is pushed by 102 to 161 MHz/mA. The vbias sinks and the vco's
  mirror now take a quiet sink line behind a 40 kOhm and 6 pF low-pass, and the estimate falls to
  0.69 to 0.86 ps (model bench at the three corners). The quiet line was later put behind a filter of
  16 to 32 kHz (see "Core flicker past the quiet line" under Bias).

Kicks bunched in phase
  The first impulse sensitivity run at ss_hot gave 4.4e6 ps of jitter. The kicks were timed on the
  fitted lock frequency, 0.7% above the oscillator's own, so all twenty landed within 0.4 rad of the
  cycle. They are now timed on a measured free run, and the run fails when the kicks leave a gap of
  more than 1.2 rad.

Local gain falling at the window's ends
  With four varactor sections biased at 0.85 to 1.3 V, every section sat in strong inversion at the
  foot of the window, and the local gain at the lock frequency fell to 0.26 GHz/V there against
  1.1 GHz/V in the middle. The slowest loop bandwidth was 1.8 to 2.6 MHz (model bench at the three
  corners). Resizing the filter in the model could not hold 3 to 7 MHz over a 4.3 to 1 spread. The
  varactor bias now spreads over five sections from 0.6 to 1.3 V, with the end sections widest, and
  the spread is 1.1 to 1.7 to 1. The bandwidth holds 3.5 to 6.25 MHz at every corner. The amplitude
  floor at tt and 105 C fell from 159 to 151 mV with the wider end sections.

Filtering the bias noise
  A first RC on the band-gap's pg line in front of the vco mirror (100 kOhm and 3.5 pF, then 500 kOhm
  and 0.7 pF) pulled pg against the weak start-up kick, and ibias_vco took 2.65 us and vvar 3.67 us at
  tt. An RC hung on nb starved the band-gap amplifier's tail, and nothing settled within 5 us.
  Feeding the varactor reference from the quiet line put vvar's settling at 3.03 us at tt. The quiet
  line now has its own 20 uA feed and diode, and the varactor reference stays on pg. A quiet mirror
  first sized at tt gave 4% less tail current at ss_hot, and the amplitude floor fell to 146.5 mV at
  ss_hot and -40 C. It is now sized at ss_hot. The quiet line's feed was later doubled to 40 uA (see
  "Quiet line not settled when the timer tripped" under Bias).

Trim decisions read before amp_hi settles (open)
  The osc and osc_tracking benches read amp_hi at the end of a 1.8 ns run, and amp_hi has not always
  settled by then (ss_hot, scratch runs of 366 ns). In band 4 at 105 C the peak detector's comparator
  starts from rest and flips only at 1.94 and 2.46 ns at codes 15 and 14, so the logic holds code 13
  where the benches hold 15. In band 0 at -40 C the start-up overshoot sets amp_hi at code 9 for the
  first nanoseconds, so the logic holds at least 9 where the osc bench holds 8. The amplitude at a
  fixed code also keeps falling for a few hundred nanoseconds as the tail mirror's gate filter and
  vbias settle, by 9 to 18 mV. A decision run as long as the logic's costs about 580 s of transient a
  code at ss_hot, so the benches are not mended yet.

Quadrature divider and LO buffers
---------------------------------

I/Q error from the start of the clock
  The first quad runs read 0.15 to 0.2 degrees of I/Q error with no mismatch at all, drifting
  towards zero over the run. A sine switched on at full amplitude leaves a differential charge on
  the clock coupling capacitors that decays with the gate feed resistors over several nanoseconds
  and shifts the clock crossing. The bench now ramps the tank amplitude up over ten cycles, and
  the error with no mismatch is below 0.04 degrees, the numerical noise of the run.

npn13G2 mismatch does not shrink with Nx
  With one npn13G2 per device, ten mismatch samples at tt gave up to 3.6 degrees of I/Q error and
  duty from 48.7 to 51.0%. The kit draws a 10% area error for each npn13G2 instance whatever its
  Nx, so a larger device matches no better. Parallel instances do average it. Four instances a side
  in the buffers brought the duty spread to about 0.3%.

More instances in the latches made the error worse
  Eight instances in the hold pairs raised the worst I/Q error of ten samples to 2.3 degrees. The
  area error also scales each instance's capacitance, and the latch delay is set by the capacitance
  on its outputs. A 2 fF capacitor between ip and in moves the I/Q phase by 0.9 degrees, and 10% more
  area on one hold device by 0.15 degrees. Twenty samples at tt gave 2.6 degrees with two instances
  in each track pair and 1.4 degrees with one, so every latch device is now a single Nx=1 instance.
  The buffers keep four instances a side, since two gave 1.8 degrees.

Tail mirrors starved at 0.8 V clock bias
  With the clock gates biased at 0.8 V, the tail node of each latch sat at 0.18 V and the 1.4 mA
  tails ran at 1.3 mA. The bias is now 0.9 V, and the tail node sits at 0.27 V at tt and 0.22 V
  at ss_hot.

I/Q error at the least tank amplitude (open)
  With the drive lowered to 150 mV a side, the least amplitude that the trim leaves, and bias taken
  from the bias block, the worst of 20 samples reads 2.69 degrees at tt, 3.92 at ss_hot and 2.30 at
  ff_cold (quad bench). On the ss_hot worst sample the error stays at 3.51 degrees at 250 mV, and falls
  to 0.80 degrees with the latch devices' mismatch off, so the HBT latches' 10% area error sets it,
  not the drive. The earlier pass at 1.82 degrees came from another draw of the same spread (median
  near 0.85 degrees against 1.4 now). We tried these at ss_hot with 20 samples each, and none was
  kept.

  - Two instances per latch device gave 3.18 degrees.
  - Four instances per latch device gave 3.14 degrees.
  - 143 Ohm loads gave 8.5 degrees.
  - 285 Ohm loads gave 3.21 degrees.

  The figure is still open. The fix needs another latch, which moves the tank load and the band plan.

Latch trials for the I/Q row (open)
  These trials start the divider's redesign. Each one swapped a variant of the divider's subcircuit
  into the quad bench's sample decks from the CI run of a227bd6 and ran them again (scratch sweep,
  schematic, 150 mV a side, bias from the bias block, the same seeds). The present latch read
  3.03 degrees worst of the 20 ss_hot samples there (median 1.25, sigma 0.74), against 3.02 in CI.
  No variant was kept.

  - Latches all lv NMOS at L 0.13 um did not divide. At tt with no mismatch, 10 and 20 um pairs
    at 1.4 to 4.2 mA gave no output or 12 mV. Pairs of 40 um ran at 4.52 GHz at 2.1 mA and at
    3.47 GHz at ss_hot, where 5.25 GHz is needed. So the 40 um pairs are too slow for 10.85 GHz, and
    the narrower ones do not latch.
  - NMOS hold pairs of 6, 10 and 20 um under HBT track pairs did not divide at ss_hot.
  - NMOS track pairs over HBT hold pairs were run at ss_hot on samples 1 to 9 and 12, against 3.03
    degrees for the present latch on the same samples:
    - 10 um gave 3.90 degrees, 20 um 3.11, 40 um 3.05 and 60 um 3.86.
    - At 2.1 mA with 143 Ohm and 51 um clock pairs, 40 um gave 4.42 and 60 um 5.29.
  - HBT latches at a lower load resistance for the same 0.3 V, on all 20 samples:
    - 2.1 mA with 143 Ohm and 51 um clock pairs gave 2.69 degrees (median 1.26, sigma 0.73,
      5.2 mW for the divider).
    - The same with the 34 um clock pairs gave 3.74.
    - 2.8 mA with 107 Ohm and 68 um clock pairs gave 11.2, and one sample did not divide.
  - We set the kit's per-instance switch mm_ok=0 on groups of latch HBTs to find which ones set the
    error. This moves the random draws of the other instances: on one sample the error rose from
    1.09 to 2.98 degrees with the track pairs quiet. So it cannot split the error by device.
  - A larger swing from the same current did not help: 1.4 mA with 321 Ohm gave 3.03 degrees
    (median 1.10, sigma 0.70).
  - A larger swing from more current, 2.1 mA into 214 or 180 Ohm with 51 um clock pairs, loads
    the tank so that the bench's drive scaling no longer lands at 150 mV a side. Most samples
    failed the bench's drive check at 161 to 178 mV, even with the scaling aimed lower. The
    samples that passed read at most 1.38 degrees (3 samples, 214 Ohm) and 2.10 (12 samples,
    180 Ohm). That is a lead, not a figure.
  - The sigma stays near 0.7 degree in every HBT trial at 0.3 V.

Drive check missed with the larger divider
  With 51 um clock pairs the divider adds about 45 fF a side to the tank (AC run of the divider
  alone at tt, 96 to 141 fF), and its load falls as it starts to switch. The bench's drive, scaled
  once from a 3 ns run at 0.6 mA, then landed at 160 to 206 mV a side, and a second proportional
  step did not help. The bench's tank is now retuned for the new load (18.3 and 17.57 um cmim), it
  starts from 1 mA, and two 3 ns runs set the drive by a secant step. All 20 samples at ss_hot now
  land at 149 to 154 mV (signoff sim of the quad bench on the extracted divider).

Larger swing in the latches (open)
  The trials went on with the quad bench's drive fixed as above, on the same 20 ss_hot samples
  (scratch sweep on the sample decks of a227bd6, schematic divider, bias from the bias block).

  - 2.1 mA with 51 um clock pairs: 143 Ohm gave 2.76 degrees (sigma 0.76), 180 Ohm 2.37 (sigma
    0.59), 214 Ohm 2.38 (0.58), 250 Ohm 2.37 (0.59) and 285 Ohm 2.26 (0.57).
  - At 250 Ohm the clock pairs at 40, 60 and 68 um gave 3.00, 2.91 and 3.00 degrees.
  - 1.75 mA into 250 Ohm gave 2.48, and 2.8 mA with 68 um clock pairs into 160 or 180 Ohm gave 3.21
    and 3.32.
  - At tt and ff_cold, 250 Ohm read 1.84 and 1.79 on the samples that passed the drive check then,
    and 285 Ohm read 1.92 and 2.48. The 285 Ohm swing of 0.6 V puts the track HBTs' base-collector
    junction near forward bias at 105 C, so 250 Ohm was kept.
  - The same sample is worst in every trial. At tt, with the drive raised from 150 to 250 mV a side,
    its error fell from 2.38 to 1.51 degrees, and another sample's from 1.86 to 1.15. The error now
    scales as one over the drive, so an offset at the clock pairs sets it, not the latch delay. The
    kit's threshold mismatch gives 1.5 mV for a 51/0.13 um device, about 0.66 degree of sigma for
    the difference between the two latches' pairs at 150 mV a side. More gate area cuts it only as
    the square root and adds tank load and loss.

  The divider is now 2.1 mA into 250 Ohm with 51 um clock pairs, 5.2 mW at ss_hot. The row is still
  open.

Tank load of the larger clock pairs
  The new divider lowered the bands by 1.5 to 2.2% at tt and left the trim 148.1 mV a side at 105 C
  and 144.4 mV at 27 C against the 150 mV floor (osc bench, signoff sim at tt). The clock pairs' gate
  charge flows through their channels, so the divider's loss grows with its capacitance: 2.4 kOhm a
  side at 11.5 GHz against 4.2 kOhm with 34 um pairs (AC run of the divider alone). More fingers and
  a longer feed resistor changed it little (2.5 and 2.7 kOhm). The band-centre capacitors went from
  13.5 to 11.65 um, and the detector's threshold tap from 0.36 to 0.38 of vdd - vbias. At tt the
  bands now span 9.89 to 11.57 GHz and the floor is 160.4 mV, at ff_cold 10.21 to 11.96 GHz and
  162.1 mV, with the base-collector margin down to 33.6 and 21.4 mV at -40 C (osc bench with the
  extracted divider, signoff sim of each corner).

Buffers' share of the I/Q error
  With the redesigned divider drawn and extracted, the quad bench read 3.22 degrees worst of 20 at
  ss_hot at the buffer outputs and 2.44 at the divider's own outputs (signoff sim of the quad bench).
  The buffers added up to 1.1 degrees on one sample, where the plan gives them 0.2. Their share was
  read from the waveforms as the mean edge deviation at the buffer outputs less that at the divider
  outputs, each edge apart (scratch runs on those sample decks, ss_hot, 20 samples unless noted).
  Adding npn13G2 instances to the buffers moves the divider's own draws, even with unused devices
  tied to ground, so the variants are compared by their 20-sample figures and not sample by sample.

  - Four instances a side at 1.45 mA and 210 Ohm (the buffer before): share 0.64 degree rms, worst
    3.22.
  - Eight a side at the same tail and load: delay part 0.52 degree rms on 5 samples, because more
    collector capacitance sits on the same load. Not kept.
  - Eight a side, tail doubled, 105 Ohm: share 0.49 rms, worst 2.96, 1.9 mW more a buffer. Kept.
  - Eight a side, tail tripled, 70 Ohm: share 0.49, worst 2.82, 3.7 mW more. Not kept.
  - Twelve a side, tail tripled: share 0.49, worst 3.14, with the divider's worst up to 2.61 from the
    extra input load. Not kept.
  - Sixteen a side, tail four times: the divider's worst 2.89 and duty down to 48.4% within 6
    samples. Stopped.
  - Four a side, tail doubled, 105 Ohm: delay part 0.33 to 0.20 degree but offset part 0.41 to 0.48,
    share 0.62. Not kept.
  - An lv NMOS pair of 40/0.3 um: offset part 0.93 degree rms, worst 3.90. Not kept.

  The delay part scales with the load resistance times the square root of the instance count, and
  the offset part falls with more instances but rises as their input load slows the divider's
  edges.

Coupled bus stubs in the first layout
  The first drawn divider read 0.15 to 0.23 degrees of I/Q error with no mismatch, against 0.01 on
  the schematic (quad_alone bench, extracted). Two pairs of output stubs ran side by side on
  Metal2 for 3.2 um, which put about 0.5 fF on ip-qn and in-qp against 0.17 fF on ip-qp and in-qn.
  The clock_gate_n spine also ran beside the ibias line (8.5 fF against 4.8). Two stubs now cross
  the bus on Metal4, and the two gate spines swap columns at mid-height. The error is 0.014, 0.018
  and 0.012 degrees at tt, ss_hot and ff_cold (signoff run of the divider's configuration).

Extracted divider over the benches' time-outs
  With the divider's layout key in the chip's configuration, every bench that carries the tank
  simulated Magic's extraction, with each MOS finger a device of its own (145 of them) and 142
  capacitors. In the clean-clone CI run of 810d417 the osc bench passed its 8-minute and the model
  bench its 12-minute time-out, so the osc, model and loop rows gave no value, and the rows took
  3249 s. The chip's benches then simulated the schematic with each net's extracted wiring
  capacitance as its wire load. Now layout/quad_div2_extracted.py merges the parallel fingers of each
  device into one instance with the kit's finger count, and keeps every capacitor, resistor and HBT
  of the extraction. That netlist is the divider's extracted view in the chip's configuration. With
  it the osc bench at tt took 2.6 to 3.2 minutes a point (signoff sim at tt, one job), and the model
  bench 7 minutes at tt (signoff run of 2e24ee7).

Fingers read apart by the kit's model
  The merged netlist loads the tank less than the one with a device a finger: 140 against 173 fF a
  side at 11 GHz with the divider at rest, and 138 fF for the schematic (scratch AC run of the divider
  alone at tt). The kit's sg13_lv_nmos divides its outer fringe capacitance (cfrw) by ng, so fifteen
  fingers of 3.4 um, each with ng=1, carry fifteen times the fringe of one 51 um device with ng=15:
  61.9 against 42.9 fF of gate capacitance for one 51 um clock device (scratch run at tt). The
  layout draws each device as the kit's multi-finger cell, whose model is the ng form, so the merged
  netlist is kept. With it the bands rose by 2.2 to 3.1% against the osc runs with a device a finger
  ('Tank load of the larger clock pairs' above), the trim left 149.1 mV at tt and 105 C against the
  150 mV floor, and the model bench found no band that holds 10.5 GHz over the window at ff_cold
  (signoff run of 2e24ee7). The band-centre capacitors went from 11.65 to 12.55 um (205 to 238 fF),
  and the detector's threshold tap from 0.38 to 0.39 of vdd - vbias. The osc bench now gives 9.89 to
  11.57 GHz at tt and 10.20 to 11.94 GHz at ff_cold, a floor of 164.8 and 168.4 mV, and a
  base-collector margin of 40.4 and 24.2 mV at -40 C (signoff sim of each corner, schematic blocks
  with the extracted divider). With a device a finger the tank would carry about 33 fF a side more,
  which lowers the bands by about 2% (estimate from the AC runs).

Prescaler chain and CMOS feedback path
--------------------------------------

Swallow latch not held off
  With p low, cell 1 still divided by 3. The 1 um force device in the swallow
  latch could not take the tail from the clock pair, whose gates sit near 1.0 V
  and peak at 1.2 V, the same as the force gate. We widened it to 8 um, and it now holds
  the swallow state off at every corner down to 1.43 GHz and up to 11.45 GHz.

Tails of the low-current cells copied badly
  The tails of the low-current cells copied the 50 uA reference badly (74 uA
  for 100 uA) because their fingers were a quarter the width of the reference
  fingers. Every tail finger is now 2.25 um, one per 25 uA, like the reference.
  The copies still run at 0.9 of the ratio with 0.25 V on the drain, so the loads
  are sized for 0.33 V over itail.

Division-ratio measure refused a delayed output
  The division-ratio measure refused a div4 output whose last edge came after
  the last clock edge, which is normal for a delayed output. It now only requires
  a clock edge before the first output period, and a stopped clock still fails
  on the unequal counts per period.

Duty measure blind to a glitch
  The duty measure accepted an output with a glitch, which read as one more short
  period. It now fails when the periods differ by more than 10 %.

Chain free-running with the drive stopped
  With the drive stopped, the chain did not go quiet. A CML latch pair with no
  clock forms a ring, and the chain free-runs with the feedback near 720 MHz at
  tt, so edgemon never saw its edges go missing. An offset of up to 60 mV between
  the clock gate biases did not stop it, and a larger one would cost the input
  sensitivity. The bench now removes the chain's bias as well as its drive to
  test edgemon. A dead oscillator therefore shows as a feedback count far above
  target, not as a missing feedback edge.

edgemon slow to drop ok
  edgemon took 27 ns instead of 16 ns to drop ok at tt when the clock stopped
  high, because the bucket stayed on the hold node and added its capacitance.
  The share switch now opens only for a pulse of about 300 ps after each rising
  edge. The long nmos leak also moved the timeout from 9 ns (ff_cold) to 40 ns
  (ss_hot). A 160 kOhm rppd leak holds it between 11.5 and 23 ns.

Chain divided by 28 at ss_hot
  At ss_hot the chain divided by 28 at both settings. The end-of-cycle latches
  ran at half of itail with twice the load. The modulus pulse of cell 3 swung
  only 50 mV past the gate reference of cell 2, so cell 2 never swallowed and
  its own pulse never reached cell 1. The single-cell sizing runs missed it because
  they tie modin to gnd. All four latches of a cell now run at itail, which costs
  about 1.6 mW more at tt.

edgemon timeout measure failed at ss_hot
  At ss_hot the edgemon timeout measure failed. After the chain's bias was
  removed, the coupled input of cml2cmos settled and gave one stray feedback
  edge 23 ns later, after ok had fallen. The measure now takes the last clock
  crossing before the fall, and fails when the fall comes within three clock
  intervals of it.

Window monitor thresholds moved with vddl
  The window monitor's thresholds were taps of a ladder across vddl, so at 1.14 V they sat at
  0.285 and 0.855 V. They now come from the band-gap current through rppd units, low from ground
  and high from vddl, and the vcmon bench reads both within 13.7 mV at every supply and both ends of
  the temperature range.

Ratio count slipped at ff_cold
  The prescaler ratio count slipped by one at ff_cold while the coupling capacitors settled and the
  feedback delay drifted. The presc bench now counts output periods in clock periods, which must all
  round to the same whole number.

No operating point with the chain on the bias block (open)
  With the chain on the bias block, the presc bench found no operating point at ff_cold. The bench
  feeds the chain's five bias inputs from 50 uA sources until that is found, and the stand-in is
  listed as open.

  With the chain on the bias block, the presc bench still found no operating point at ff_cold. The
  npn13G2 pairs on MOS tails take NaN in their thermal nodes on the first Newton step, and gmin and
  source stepping then fail, as in the loop bench. Started from a stored solution at tt, the bench
  met every ratio at tt, ss_hot, ff_cold and three crossings (3e6f422), but the N = 30 run at slow
  process and -40 C still failed at the band gap's npn13G2. The bench keeps the 50 uA sources, and
  the stand-in stays open.

Wrong ratio at slow devices with fast passives
  At slow devices with fast passives (ss, rppd and cmim bcs, 105 C, 1.425 V) the chain gave output
  periods of 20.8 to 22.0 clock periods where 30 and 31 were set. Fast rppd against the fixed 50 uA
  bias cut every swing by about a quarter, so the modulus pulse of cell 2 came only 29 mV past cell
  1's gate reference and cell 1 never swallowed. Cell 4 also lost its swallow state in the long hold
  phase that cell 3's divide-by-3 output gives it. With the bias raised by 11%, as a band-gap current
  over the same rppd would be, the chain divided correctly, which confirmed the cause. The modulus and
  swallow latches now have 1.3 times the load of the others (0.39 V swing), and N = 31 holds at that
  crossing down to 80 mV a side.

edgemon late at slow process and -40 C
  ok did not fall while edges arrived. It rose late, 24 ns after the first edge, and so read -1.0 %
  of vddl at 20 ns (presc bench, schematic, crossing slow_cold on 9ad2319). At ss, -40 C and 1.14 V
  the Schmitt inverter's rising threshold sits near 0.84 V, and a run of the block alone, driven as
  the bench drives it, shows the hold node settling between 0.79 and 0.89 V, so it crept up to the
  threshold over eight edges.

  We widened the Schmitt inverter's lower stack to 0.9 um against the 0.3 um feedback device, which
  puts the rising threshold near 0.69 V there. The upper stack went to 0.5 um and the hold capacitor to
  82 fF, which brings the timeout there from 25.3 to 19.4 ns. ok now rises 13.4 ns after the first
  edge (presc bench, schematic, slow_cold on 5df0e9b).

Phase detector, charge pump and filter
--------------------------------------

Switch spikes from skewed pump drives
  The pump drives came from the flip-flop's Q and Qb through two inverters each.
  Qb lags Q by a gate on set and leads it on reset, so the up switch to out
  turned on after the down switch and off before it, and each edge left a
  current spike near 250 uA. All four drives now come from Q through one
  inverter, with an always-on transmission gate standing in for the third
  inverter on the even path. Spikes of up to 430 uA for a few tens of ps
  remain at lock, and the static phase offset of about -34 ps balances them.

Replica amplifier answering the dump node
  The replica node is also the dump node of the steered currents. A dn or up
  pulse on alone moves it by up to 80 mV, and the replica amplifier answered
  through its zero resistor within the pulse, which pulled the measured up
  and down currents 10 to 17 % apart. The trim is now a fifth of the down
  current in a low gm/ID sink, which keeps the loop near 9 MHz, and the bench
  averages each current from 300 to 550 ps after its switch turns on, away from
  the switching transient.

Up-side trim out of the amplifier's range
  With the trim on the up side, its gate had to go below the floor of the
  amplifier's NMOS input half when vctrl sat at 0.9 V, and the replica fell
  out of regulation. The trim moved to an NMOS sink in parallel with the down
  current, whose gate stays between the two halves' limits (0.55 to 0.73 V)
  over the whole window at every corner.

Pump switches dropping too much
  The pump switches of 6 um dropped 140 mV at 150 uA and left the sink cascode
  20 mV of drain voltage at vctrl 0.3 V. They are 12 um (NMOS) and 24 um (PMOS)
  now, and the sink cascode gate was lowered.

Flip-flops solved with up and dn high
  The operating point solved the two flip-flops with up and dn both high. The
  bench sets their outputs low with .ic.

Trap ringing on a 1 Ohm filter hold
  A 1 Ohm hold on the filter made trap ring from point to point on the pump
  current. 100 Ohm holds vctrl within 15 mV and does not ring.

meas avg past the end of the run
  A meas avg whose window lies past the end of the run returns zero without an
  error. The bench checks every window against the run length.

Tone taken by the line fit
  A least-squares line removed before the single-bin DFT took part of the tone
  (about 3 %), and the second harmonic leaked in through it. The fit now takes
  the offset, the drift, the tone and four harmonics together.

Three drive stages swallowed short pulses
  The first shortened reset loop fed the pump through three drive stages. At ss_hot they
  swallowed short pulses by an amount that changed with the skew, and the charge against skew was
  about 7 times the pump current within 5 ps of balance. The drives now take two stages from the set
  node, with a pass gate for the first, and the slope is 0.93 to 1.42 times the current (pump bench,
  ss_hot, 20 samples).

Short reset loop made the detector gain jump
  A reset loop short enough for 149 ps at ss_hot doubled the charge slope near zero phase at ss_hot
  and nearly tripled it at ff_cold, a sharp change of detector gain at lock. We kept the linear
  detector at 184 to 199 ps (ss_hot, 20 samples), down from 525 ps, and the row stays open. This
  was later replaced by the reset of "Phase detector reset pulse too long" below.

Replica drift read as mismatch
  The lone-pulse windows of the pump bench read about 3% of the replica loop's drift as up/down
  mismatch, so the mismatch reads 3.3 to 6.7% at vctrl 0.3 V at ss_hot. Not fixed.

Too little phase margin with the first filter
  The first filter (14 pF, 0.3 pF, 5 kOhm, 0.3 pF) left 47 to 50 degrees at the highest bandwidth,
  because the varactors and vcmon add 0.30 pF on vctrl. We raised C1 to 20 pF and R3 to 8 kOhm, cut
  C2 to 0.2 pF and the drawn C3 to 0.1 pF, and set R1 to 9.8 kOhm. The least margin is now 57 degrees
  (model bench), with about 30% more ripple at the reference. R1 was later cut to 6.9 kOhm (see
  "The model's pump gain was the DC current" under Loop model).

Trim search lost its vectors
  The model's trim search lost its vectors, because vectors made after the first transient vanish
  with the next one. They are now all made before any analysis.

far rose in the model bench's scan
  far rose at the first lead of the model bench's scan at ff_cold, where far's width is only 166 ps.
  The scan now starts at 20 ps.

Cascoded pump short of the pump_charge rows
  The pump_charge bench drives pfd and cp into the filter, held through 100 kOhm, and takes the net
  charge of each reference cycle at skews of 0, 10 and 30 degrees. The cascoded pump read a gain error
  of 53%, 3.6 fC at zero skew and more than ten cycles to settle after a dn state and after en
  (pump_charge bench, schematic, ss_hot). The next nine notes are schematic runs of
  that bench. The pump was later cascoded again (see "Cascoded pump against the
  pump_charge rows" below).

Steered currents into the replica node
  The steered currents went to the replica node. After 300 ns of dn alone the pump gave 45 fC in
  the next cycle and still 3 fC ten cycles later. The steered currents now go to a dump node of
  their own, which a complementary follower with 75 uA in each tail holds at the output's voltage.
  The first cycle after the dn state now gives 2.9 fC and the second 0.4 fC at tt.

Charge after en
  XMe5 grounded ntrim, and with it Cc, while the pump was off. Cutting only the trim line kept Cc,
  but the bias lines then needed four cycles of -14 to -22 fC after en rose, because 25 uA pulled
  pbias down from vddl. en now opens a header above the sources and a footer under the sinks, and
  bias, replica loop and follower run while the pump is off. The header's kick on pbias still costs
  about 5 fC in the first cycle, so the pbias reference runs at 50 uA. The charge is under 1 fC
  from the third cycle at tt.

Gating the output switches with en
  Gating the output switches' gates with en through transmission gates raised the charge at
  10 degrees to 1.7 times Icp times the skew, because the reset pulse no longer turned the switches
  fully on. A transmission gate in series with the output added its junctions to the output, and the
  charge at 30 degrees fell to 0.65 of Icp times the skew. Both were dropped.

Dump switch opened before the output switch closed
  The pfd's up leads upb by 20 to 45 ps at ss_hot, so the dump switch opened before the output
  switch closed. The source's drain charged in the gap and emptied into the output, +3.5 fC a cycle
  at zero skew. A resistor now delays the dump switch's gate. 3.1 kOhm nulls it at ss_hot but gives
  -3.5 fC at tt and -3 to -6 fC at ff_cold, because the lag shrinks at the fast corners and the
  resistor does not. We use 1.55 kOhm. Local inverters from upb and dn, and minimum transmission
  gates in place of the resistor, gave -3.4 to -6 fC. Not fixed. The lag has to go at the pfd's
  drivers. The delay was later cut to 0.81 kOhm (see "Pump dump switch against the new phase
  detector" below).

Charge carried over by large follower pairs
  Follower pairs of 12 and 24 um carried charge from the output's excursion into the next cycle,
  +3.6 fC after a 30 degree cycle at ss_hot. Pairs of 3 and 6 um give 1.6 to 2.9 fC. Their slower
  recovery after the dn state was mended by cutting the dump capacitor to 0.5 pF.

RC filter to the replica amplifier
  An RC filter of 50 ns between the output and the replica amplifier drew charge from the output
  during each pulse, and taken from the dump node it held the trim off after the dn state. Dropped.

Replica amplifier at its floor without cascodes
  Without cascodes the sources lose about 6% at vddl - 0.3 V, and with a trim of 0.2 of the down
  current the amplifier's output reached its floor (ntrim 0.42 V at ss_hot). The trim is now 0.3.

Gain error, charge at zero skew and recovery with the 1.55 kOhm delay (open)
  With the 1.55 kOhm delay the rows stay open. The gain error is 27.3% at ss_hot, 22.4% at tt and
  42.8% at ff_cold, against 20%. The charge at zero skew is 3.6, 2.4 and 4.3 fC against 1 fC, worst
  in the cycle after a 30 degree skew and at vctrl 0.3 V at ff_cold. Recovery takes 2 cycles at tt
  and reads 10 at ss_hot and ff_cold, where the steady charge at zero skew stays above 1 fC. The
  later figures with the 0.81 kOhm delay and with the cascoded pump are in the notes below.

Wider mismatch without cascodes
  Without cascodes the pump bench's lone-pulse mismatch spreads wider over the 20 samples, with -9.0 to
  7.4% at ss_hot, -11.2 to 5.8% at tt and -15.1 to 5.4% at ff_cold, against 3.5 to 7.3%, 1.6 to
  5.2% and -2.7 to 4.2% for the cascoded pump, and the worst is at vddl - 0.3 V. Replica amplifier
  inputs of 8 um by 1 um with 4 um long mirrors left it at -12.0 to 5.4% at tt, so the amplifier's
  offset does not set it. Not fixed. The spur improved at every corner (worst sample -76.8 dBc at
  ss_hot against -69.4 dBc).

Phase detector reset pulse too long
  The pulse that holds both pump switches on at zero phase read 191.7 ps at ss_hot, against our 150 ps
  target. A scratch deck of the pfd alone into the pump's switch gates (ideal tail currents, ss_hot,
  1 ps steps) showed where it went, counted from the later input edge at zero skew.

  ============================================  ==========  ==========
  Stage                                         NOR reset   now
  ============================================  ==========  ==========
  set node falls (not part of the pulse)        93 ps       44 ps
  reset gate (two pmos in series, 12 um load)   127 ps
  fast inverter                                             41 ps
  arm discharge                                 40 ps       47 ps
  set node pull-up                              46 ps       48 ps
  set node low                                  213 ps      135 ps
  switch gates, shortest to longest             166-188 ps  130-134 ps
  ============================================  ==========  ==========

  Each arm is now cleared by a stack of two nmos gated by both sides' fast nodes, where a fast node is
  a light inverter off the set node. The set stack went from 2.52 to 9 um, so that the set node is at
  ground before the clear comes. We tried these first.

  - The stacks alone, with the old sizes, left a set node still falling through 2.52 um into about
    22 um of gate when the clear came. The switch gates saw 102 to 140 ps and missed the rails (up
    1.07 V, upb 0.11 V at 1.14 V), and the charge slope near zero phase rose to 5.3 times Icp (ideal
    tails).
  - A common reset, a NAND of the fast nodes and an inverter, gave the flattest charge (1.21 times Icp
    near zero, ideal tails), but its five edges held the set node low for 226 ps.
  - Three-stage drives from a shared inverter, to unload the set node, swallowed the pulse on the
    three-inverter path (up 71 ps and 0.84 V), as in the earlier note.
  - A small pmos that precharges the middle node of each clear stack removed the later side's charge
    sharing, but it slowed the clear only at zero skew, which made a dead zone (0.3 times Icp).
  - With about 25 um of gate on the arm, the 0.84 um precharge pair did not recharge it within half a
    period at ss_hot, so each cycle's set depended on the cycle before. The pump bench's detector gain
    then read 2.1 to 2.7. The pair is now 1.5 um.
  - Shorter loops with the old 8/4 um drives shrank upb and dnb ahead of up and dn. At 147 ps the bench
    read a detector gain of 2.6 and a spur 8 dB higher. The drives are now 10/5 um (up, dn) and
    10/7 um (upb, dnb), and the far chain's inverters went from 0.42 to 0.84 um to keep far near twice
    the pulse.

  The pump bench now gives these figures (schematic, signoff sim pump at each corner, nominal, 20
  samples in brackets). The NOR reset's figures are nominal runs of the tree before this change.

  =================  ===================  ===================  ===================
  Figure             ss_hot               tt                   ff_cold
  =================  ===================  ===================  ===================
  pfd_reset (ps)     139.9 (137.6-145.9)  100.0 (98.1-104.2)   73.9 (72.7-77.8)
    NOR reset        191.7                140.1                97.6
  detector gain      1.42 (1.19-1.80)     1.13 (0.99-1.62)     1.49 (1.31-1.63)
    NOR reset        1.30                 0.91                 1.12
  static phase (ps)  -10.9                -5.7                 -0.9
    NOR reset        -21.1                +0.2                 -2.8
  spur (dBc)         -74.7 (-73.1 worst)  -74.7 (-72.6 worst)  -71.2 (-70.5 worst)
    NOR reset        -70.8 (-69.4 worst)  -66.1                -69.0
  mismatch (%)       2.4                  1.6                  1.5
    NOR reset        4.6                  2.9                  -1.9
  far width / pulse  2.37                 2.16                 2.18
    NOR reset        1.88                 1.87                 1.79
  =================  ===================  ===================  ===================

  The static phase error is worse at tt (5.7 ps against 0.2 ps) and better at the other two corners.

  The detector stays linear through zero, with no dead zone and full swing at the switch gates at all
  three corners. Its slope near zero phase is 5 to 10% above that of the NOR reset (1.40 at tt and
  1.45 at ff_cold). The pump bench's detector gain takes three cycles in a row (-5, 0 and +5 ps), so
  any memory from one cycle to the next enters it. We checked the slope in a scratch deck with this
  tree's pump, where each skewed cycle sits between two zero-skew cycles and their mean is taken off.
  The slope is given in units of Icp.

  =================  ==========  ==========  ==========  ===========
  Skew               ss_hot      tt          ff_cold     NOR, ss_hot
  =================  ==========  ==========  ==========  ===========
  +-5 ps             1.47-1.49   1.50-1.53   1.51-1.55   1.34-1.35
  +-30 ps            1.35-1.44   1.33-1.43   1.30-1.38   1.32-1.33
  +-100 ps           1.17-1.25   1.13-1.20   1.10-1.15   1.23-1.24
  +-400 ps           0.99-1.01   0.99-1.01   0.99-1.01   0.99-1.01
  =================  ==========  ==========  ==========  ===========

  The rise near zero remains. A set node that is still falling when the clear comes ends its pulse
  early, so the later side is cut short by an amount that grows from zero at zero skew to its full
  value at about 100 ps. A sharper set node makes that amount smaller.

  ref and fb now drive about 10.5 um of gate each (3.4 um before), while cml2cmos's output was sized
  for 20 fF. The loop bench and the whole top were not rerun with this detector. The loop bench was
  later run with it (see "Loop with the 0.81 kOhm dump delay and the new pfd" under Loop bench).

Pump dump switch against the new phase detector
  With the new phase detector the pump's 1.55 kOhm delay on its dump switch no longer matched the
  up-to-upb lag, and recovery after the dn state took 10 cycles at tt and ff_cold. The figures below
  are schematic runs of signoff sim pump_charge at each corner, nominal.

  ===========================  ==========  ==========  ==========
  Figure                       ss_hot      tt          ff_cold
  ===========================  ==========  ==========  ==========
  gain error (%)               31.0        34.2        38.9
    1.55 kOhm                  30.3        35.6        43.4
  charge at zero skew (fC)     1.8         2.5         3.0
    1.55 kOhm                  1.4         3.4         4.0
  recovery (cycles)            2           2           1
    1.55 kOhm                  3           10          10
  ===========================  ==========  ==========  ==========

  We tried to make the dump switch follow the output switch by construction. These runs used the
  bench's own deck with the cells swapped, in a scratch folder, at tt unless named.

  - The dump switches driven by inverters off upb and dn, sized as the pfd's upb stage (10/7 um), gave
    -4.3 to +11.6 fC at zero skew and a gain error of 103%. The extra gate on dn held its peak at
    0.97 V, so at vddl - 0.3 V the sink's output switch hardly turned on.
  - Smaller inverters (6/4 and 4/2.5 um) with the pfd's drives resized for the new loads (up 5/2.5,
    upb 14/10, dn 14/7 and dnb 5/3.5 um) gave -5.0 to +9.5 fC. An inverter on the up side only, with
    the sink's dump switch on dnb as before, gave -5.4 to +5.4 fC at tt and -5.3 to +8.1 fC at
    ff_cold.
  - The inverter puts both edges of the dump switch after those of the output switch. The dump switch
    turns off while the output switch is on, so its channel charge goes to the output, and it turns
    back on after the output switch is off, so it takes that charge from the dump node. Every cycle
    then moves the channel charge into the output, most at vddl - 0.3 V where the dump pmos has the
    largest overdrive. The charge cancels only if both edges of the dump switch fall inside the output
    switch's on-time, and only up falls before upb rises, by no more than the pfd's lag.
  - A 12 um dummy on the source node, switched one inverter after the dump switch, reversed the
    transfer and overshot it (-7.4 to -0.5 fC, gain error 111%).
  - The dump switch driven straight from up, with no resistor, gave 32.2%, 2.9 fC and 10 cycles at
    tt.
  - We kept the resistor and cut it to 0.81 kOhm for the shorter lag (1.09 kOhm gave 10 cycles at
    ff_cold). Recovery is met at every corner. The charge at zero skew still moves with vctrl, from
    -2.5 fC at 0.3 V to +0.9 fC at vddl - 0.3 V at tt, because the lag that a fixed delay matches
    depends on where the switches' thresholds lie in the gate swing.

  The gain error is set by the 30 degree cycles, which deliver 0.61 to 0.84 of the pump current
  times the skew at every corner. In such a cycle the output rises by 96 mV at its peak (tt, vctrl
  0.3 V), and during the pulse the current into the filter sags from 130 to about 75 uA (tt,
  vddl/2). The source node carries the drains of all the source fingers and has to follow the output
  while the switch is on. The charge for that goes to the dump node once the pulse ends, so it never
  reaches the filter. The sink node does the same for dn. We checked this in scratch runs at tt.

  - 100 fF added on the source node cut the charge at +30 degrees from 0.76 to 0.68 of Icp times the
    skew at vddl/2, and left -30 degrees as it was.
  - 100 fF added on the sink node cut -30 degrees from 0.72 to 0.59 and left +30 degrees as it was.
  - The output's own capacitance matters little. The wire load at 60 fF in place of 10 fF moved the
    gain error from 34.2 to 36.1%, and with none it read 33.8%.

  A smaller drain on each node (shorter source and sink devices) or a cascode would cut the loss, at
  the cost of the mismatch and the headroom that led to dropping the cascodes. Not fixed.

  The pump bench on this tree gives the figures below (schematic, signoff sim pump at each corner,
  nominal, 20 samples in brackets). The phase detector's own figures were taken with the cascoded
  pump, so the change also holds the pump's rebuild, not only the shorter delay.

  =================  ===================  ===================  ===================
  Figure             ss_hot               tt                   ff_cold
  =================  ===================  ===================  ===================
  pfd_reset (ps)     139.7 (138.2-144.8)  100.5 (98.2-105.3)   75.2 (74.1-78.5)
    cascoded pump    139.9                100.0                73.9
  detector gain      1.50 (1.21-1.61)     1.48 (1.17-1.77)     1.61 (1.36-1.98)
    cascoded pump    1.42                 1.13                 1.49
  static phase (ps)  0.0                  3.1                  6.6
    cascoded pump    -10.9                -5.7                 -0.9
  spur (dBc)         -80.9 (-79.4 worst)  -85.4 (-81.9 worst)  -83.2 (-81.1 worst)
    cascoded pump    -74.7 (-73.1 worst)  -74.7 (-72.6 worst)  -71.2 (-70.5 worst)
  mismatch (%)       -2.2 (-5.8 to 5.9)   -3.3 (-8.1 to 5.2)   -7.0 (-10.6 to 5.9)
    cascoded pump    2.4                  1.6                  1.5
  leakage (nA)       0.97                 -0.08                -0.23
  =================  ===================  ===================  ===================

  The reset pulse did not move. The worst sample's spur fell by 6 to 11 dB and the detector gain
  rose at every corner, while the mismatch is worst at vddl - 0.3 V, as in the note on the pump
  without cascodes.

Static phase error against the loop's fb edge
  The pump bench gave +3.1, 0.0 and +6.6 ps of static phase error at tt, ss_hot and ff_cold, while the
  transistor loop held -2.90, -4.63 and -1.44 degrees (up to 37 ps). The next six notes are schematic
  runs of signoff sim pump, nominal, with the pump of a35275a, which has no cascodes.

Bench blind to the slow fb edge
  The bench drove fb from a 60 ps source through 100 Ohm, but in the loop fb comes from cml2cmos,
  whose edge is 57, 75 and 103 ps (20 to 80%) at ff_cold, tt and ss_hot, and the pfd took the
  difference from ref's sharp edge as delay. Scratch runs of the pfd, pump and filter at ss_hot put
  the zero of the net charge at -38 ps with fb through cml2cmos and at -8 ps with the sharp fb, and
  holding the filter through 100 Ohm moved it by under 2 ps. fb now comes through cml2cmos, driven by
  a CML stage like the prescaler's last cell (100 uA into 3.3 kOhm, 62 fF a side), whose fb edge
  matches the chain's within 1 ps at the three corners. The bench then read -4.12 degrees at ss_hot
  (17d198f, old pfd) against the loop's -4.63.

Schedule skews moved by cml2cmos's coupling
  cml2cmos's input coupling settles over about 20 ns, and the delay from the driver to fb moved by
  100 ps over the first cycles. Every run now starts with 8 cycles at zero skew, and a first short run
  measures the delay from ref to fb, which the schedule takes off. The skews then land within 3.5 ps
  of the schedule. The bench takes about 80 s a run at ss_hot where it took 25 s, so the 60 samples
  of the spur row cost about 55 core-minutes more in CI.

Detector gain taken over 10 ps
  The detector gain was a fit through three cycles at -5, 0 and +5 ps, not over the 10 degrees either
  side of lock that the loop model needs. The schedule now spans -130 to +130 ps in 17 cycles, and the
  gain is the least-squares slope on an even grid from 10 degrees below to 10 degrees above the
  balance, which must lie inside the cycles. The old pfd read 1.38 there at ss_hot and 1.76 over
  2 degrees.

Input edge difference in the set stacks
  With the set stacks straight on ref and fb, the slow fb edge cost about 30 ps at ss_hot. Each input
  now has two inverters, the first with a 6 um nmos and a 1 um pmos (trip point 0.45 to 0.50 V), which
  switches early on a slow rising edge. In a scratch deck with 60 and 170 ps edges such a pair (6/1 um,
  then 1/3 um) differs by 13, 9 and 5 ps at ss_hot, tt and ff_cold, against 28, 25 and 22 ps for two
  2/4.8 um inverters.
  The pump bench then read -20.7 ps at ss_hot and +4.6 ps at ff_cold.

Static phase error that moves with the corner (open)
  What stays after the buffers moves by about 25 ps between ss_hot and ff_cold. With a sharp fb the
  old pfd balanced at -8 ps at ss_hot (scratch, filter free), and the pump_charge bench shows the
  pump's charge near zero skew moving with the corner, so we take most of it to be the pump's. We
  weakened the ref side's second pmos to hold up back. These are the attempts, in ps at ss_hot, tt
  and ff_cold.

  - A 2.8 um pmos gave -0.5, +8.5 and +14.0. A 3.5 um pmos gave -11.3, +2.4 and +9.3, and the 3.4 um
    that we kept gives -10.5, +1.6 and +11.1 (-1.32, +0.20 and +1.40 degrees, 823bb59). The delay of
    a weak short pmos grows by only about 2.2 times from ff_cold to ss_hot, so one width cannot centre
    both ends.
  - Pmos 0.5 um long, for a delay that follows the threshold more, grew only 1.65 times from ff_cold
    to ss_hot in a scratch deck (3 and 4 um wide), and a 5 um one in the bench held up back so far
    that the balance left the schedule at both corners.
  - An 8 kOhm rppd between the fb buffer's inverters, with a 1.5 um ref pmos, moved the balance to
    -76 ps at ss_hot, and ff_cold left the schedule.
  - A thick-oxide pmos (sg13_hv_pmos, 0.45 um) in the same place added 250 ps even at 8 um in a
    scratch deck, and its delay grows only 1.8 times from ff_cold to ss_hot.
  - A stronger up_q inverter (10 and 4.5 um) to shorten the lag of upb behind up, which sets the
    pump's charge near zero skew against its dump switch delay, gave -9.5 and +12.1 ps at ss_hot and
    ff_cold and 148.5 ps of reset.

  The row stays open. With the cascoded pump merged (7140b10) the same trim gives -8.4, +3.6 and
  +9.7 ps (-1.06, +0.45 and +1.23 degrees), so the spread shrinks from about 21 to 18 ps but still
  does not fit inside 1 degree either way.

Charge slope above the pump current near lock (open)
  The charge per skew is 1.35 to 1.45 times the pump current over 10 degrees either side of the
  balance (823bb59). The pfd sets most of it. On 17d198f at ss_hot the difference of the upb and dn
  widths rises 1.24 times as fast as the skew over that span, and the charge 1.38 times. The later
  side's pulse ends early while its set node is still falling when the clear comes, so the widths
  jump by about 25 ps across the balance. In scratch runs with three skews near the balance the slope
  was 1.33 with the filter free and 1.41 held through 100 Ohm, so the pump's source and sink nodes,
  which follow the output, take off only a few percent. These are the attempts at ss_hot.

  - The input buffers alone gave 1.46, because the set stacks now see sharp edges.
  - Set stacks of 14 um (from 9 um) pull the set node down before the clear comes and gave 1.22, but
    the reset at the balance grew to about 155 ps, over our 150 ps. 11.5 um gave 1.33 and about
    148 ps, and with the ref trim set again 1.31 and 158 ps at zero skew.
  - A 24 um set node pull-up with the 14 um stacks, to win back the reset, moved the balance to
    -115 ps, outside the schedule.

  The row stays open. A reset that waits for both set nodes to reach ground needs about 20 ps more of
  pulse, which pfd_reset does not leave at ss_hot. With the cascoded pump merged (7140b10) the gain
  reads 1.42, 1.36 and 1.34 at ss_hot, tt and ff_cold, within 0.03 of the pump without cascodes.

Cascoded pump against the pump_charge rows
  The pump is cascoded again, with the enable moved from a header and footer to the cascodes. The
  next seven notes are schematic runs of signoff sim pump_charge and pump, nominal, at the corner named, on the
  tree of each change. The cascoded pump of 01aa812 reads a gain error of 29.5, 33.0 and 40.1%, 1.58,
  2.87 and 3.20 fC at zero skew and 2, 1 and 1 cycles of recovery at ss_hot, tt and ff_cold.

Bias with every current off
  The references were cascoded on ncas, and ncas took its current from a copy of pbias, so the
  operating point settled with every current off and ibias pulled above vddl. A weak start-up device
  on ncas broke the loop but the operating point of the pump_charge bench then failed to converge.
  ncas now takes its current from a mirror of the pcas diode, which ibias feeds directly.

Enable kicks on the bias lines
  en first switched the output cascodes' gates between the shared cascode lines and the rails
  through pass gates. Recovery after en took 9 cycles at ss_hot, because the charge on the gates
  moved pcas and ncas, and the fingers left saturation and moved pbias by 12 mV through their gates.
  Each output cascode now has a diode of its own, and en hands the fingers' current to idle cascodes
  into the dump node, so the fingers never leave saturation. Recovery takes 1 to 2 cycles.

Source reference running high
  The nmos that sinks the source reference's 50 uA sits under a cascode whose drain is 0.45 V above
  that of the ibias diode, and the pump current ran 4% high (125 uA at code 1, ss_hot). Its width
  is now 47 um against 49 um, and the pump gives 118 to 120 uA.

Up/down mismatch at the window's ends
  The lone-pulse mismatch at vctrl 0.3 V follows the sink fingers' drain voltage more than the
  cascode's. With the ncas diodes at 1.5, 1.1, 0.8 and 0.6 um the pump bench read 7.6, 4.6, 3.1 and
  4.4% at ss_hot. We use 0.8 um. Wider source fingers (20 um, gm/id near 19) left the mismatch at
  vddl - 0.3 V at -2.4% and stretched the recovery to 4 cycles, so they were dropped. The output
  cascodes' own diodes sat 10 mV away from the shared pcas line, because their feeds pass through
  the enable's pass gates. Copies of those pass gates in the shared feeds moved the worst nominal
  figure at ss_hot from -2.5 to 2.2%, but they stopped the pfd's sizing deck (next note), so they
  were dropped. Over 20 samples at ss_hot the mismatch spreads from -9.2 to +7.0%. Not fixed.

Timestep too small at the end of the pfd's sizing run
  The pfd's sizing deck holds the pump's output with an ideal source, and trap rings from point to
  point on its current (about 5 uA) to the end of the run. At ff_cold and tt the last point failed
  on a timestep too small with some versions of the pump and not with others, the old pump included
  by chance. With 2 pF on each shared cascode line the deck runs to its end at every corner and make
  sizing passes. Not fixed at the cause.

Charge gain error with cascodes (open)
  The cascodes did not cut the gain error (29.5% at ss_hot against 31.0% before), because the loss
  is not on the fingers' drains. The switches' common node still follows the output through a
  30 degree pulse, the dump follower lags the output by up to 130 mV because the whole current of
  the other side flows into the dump node during the pulse, and the output node's own capacitance
  carries charge into the next cycle. Not fixed. These were tried at ss_hot.

  - Output switches halved to 12 and 6 um gave 29.1%, but 2.7 to 3.0 fC at zero skew.
  - Follower tails of 100 uA with a 0.25 pF dump capacitor gave 30.0%. At the window's ends only
    one of the follower's pairs has headroom, so it slews on one pair.
  - Follower inputs halved gave 28.9% and 0.95 fC, and 30.7% and 0.91 fC with 125 uA tails, but
    recovery after the 300 ns dn state took 4 to 5 cycles. The smaller inputs need more VGS, so
    the follower's tails run out of headroom at mid window and the dump node stays at the rail.
  - Follower inputs at 0.25 um with amplifier inputs of 1 um gave 29.7% and 1.70 fC.

  With the follower replaced by an ideal one in a scratch copy, the error read 22.7%. The follower
  is therefore worth about 7 points, and the switches' common node and the output node the rest.

Charge at zero skew after a 30 degree cycle (open)
  At zero skew the charge stays under 0.8 fC except in the cycle after the +30 degree skew at vmid,
  which reads 1.6 fC at ss_hot. The output ends that skewed cycle about 30 mV high, and the charge
  held on the output node's own capacitance (switch drains, dummies, follower and amplifier inputs
  and the wire) reaches the filter in the next cycle. The attempts above gave 1.83, 3.0, 0.91 (with
  4 cycles of recovery) and 1.70 fC. Not fixed.

pump_charge bench with a sharp fb edge
  The pfd's ref side holds up back by about 20 ps for cml2cmos's slow fb edge, but the pump_charge
  bench still drove fb from a 60 ps source through 100 Ohm. Its zero-skew cycles then settled to a
  steady -1.5 to -2.4 fC at ss_hot, about the pump current times that hold-back, and
  pump_charge_recovery read 10 cycles, the most the bench counts, at every corner (da2b7d0). fb now
  comes from the same CML stage and cml2cmos as in the pump bench, from one file of pfd inputs
  (benches/pfd_inputs.sp) that the pump bench, the pump_charge bench and the model bench's decks
  include, with 8 warm-up cycles and the converter's delay taken off the drive.

fb edge lost after a 1.1 ns skew
  With fb through cml2cmos, the pump_charge run at ss_hot read a down current of 0.5 uA (signoff sim
  pump_charge, schematic, on the way to 64c1ea5). cml2cmos stretches fb's high time by some 0.4 ns,
  so after cycle 3's fb edge 1.1 ns late the pfd's fb arm node had 0.67 ns to recharge before cycle
  4's edge, and that edge was lost: up stayed on into cycle 5. Shorter fb pulses in cycles 3 and 4
  moved cml2cmos's coupling, and the zero-skew cycles after them read -14 ps. fb is now a steady
  clock, a quarter period high, as in lock, and every skew of the schedule is taken on ref, whose
  scheduled pulses are a quarter period long for the same arm node on the ref side.

Converter delay read during the warm-up
  The delay that the schedule takes off the drive was read at cycle 0, right after the warm-up, with
  fb late by the whole delay. The zero-skew cycles then read -0.9, -3.9 and -2.9 ps at ss_hot, tt and
  ff_cold, worth up to 0.8 fC against the 1 fC of the offset and recovery rows: cml2cmos's delay still
  moved by 2 to 3 ps after the warm-up, and fb's edge moves with what the pfd is doing when it comes.
  The delay is now read at cycle 17 in two runs, the second with fb advanced by the first reading,
  and the zero-skew cycles land within 0.2 to 0.4 ps (pump_charge bench, schematic, signoff sim of
  64c1ea5).

Charge at zero skew set by the detector's static offset (open)
  With fb through cml2cmos and the skews within 0.4 ps, the zero-skew cycles settle to the charge of
  the detector's static offset: about +1.2 fC at ss_hot, -0.7 fC at tt and -1.4 to -1.8 fC at ff_cold
  after the dn-only state and after en (pump_charge bench, schematic, signoff sim of 64c1ea5), where
  the model bench puts the balance at -0.93, +0.45 and +1.14 degrees. The transient itself is over
  in 2 to 3 cycles, but pump_charge_recovery reads 10 cycles at ss_hot and ff_cold and 1 at tt,
  because the steady charge lies above 1 fC. pump_charge_offset reads 2.77, 2.37 and 4.66 fC, the
  worst of the cycle after the +30 degree skew and the runs at the window's ends, and the gain error
  31.3, 27.2 and 36.4%. These rows move with static_phase_error, whose attempts are under "Static
  phase error that moves with the corner (open)".

Bias
----

Band gap held in a second state at ff_cold
  The band-gap core settled at about 60% of its current from -30 to 80 C at ff_cold, with both
  core diodes nearly off. There the two core nodes differ only by the tiny diode currents, so the
  error amplifier's own offset balanced them, and node a sat above the start-up threshold. The pair
  of the amplifier now has five fingers against four, about 7 mV of offset that always pushes the
  current up in that region. The ratio R2/R1 was refitted for the extra offset.

Varactor bias moved with supply and corner
  vvar sits 0.2 V under vdd. Fed by a plain pmos mirror into rppd, it moved 3% between corners and
  0.23 V per volt of vdd, partly from the drain-voltage dependence of the nmos sink feeding the pmos
  line. vvar is now regulated by a pmos pair against a band-gap level, with cascoded nmos copies.

Sweep over temperature found a false operating point
  A dc sweep of temperature run after the transient, with en lifted by alter, followed a nonphysical
  solution (the first point starts from the disabled state). The bench now sweeps temperature first,
  with en held high, and drops en for the start-up transient.

Core devices of another geometry than the outputs
  Drawing the core mirror at 4/4 um against the 1/1 um fingers of every output, to cut mismatch, changed
  the mirror ratio with temperature and spread the reference by 12 mV over -40 to 105 C. Likewise a core
  resistor at 1 um width gave another temperature coefficient than the 0.5 um rppd that sets vr. The core
  now uses the output's finger and the 0.5 um rppd of most receiving blocks.

Core flicker past the quiet line
  With the 40 kOhm and 6 pF quiet line the bias still gave 513 to 545 fs at the LO at ss_hot against our
  100 fs (model's jitter functions on the committed fit, a35275a). Most of it was the flicker of the
  band-gap core's 1/1 um pmos on pg, which reached the tail mirror through the quiet line and the
  varactor taps through vr, between 30 kHz and 1 MHz. We put the quiet line, the vco mirror's gate and
  the reference behind filters of 16 to 32 kHz, which a timer in the block bypasses during start-up.

Reference filter too high
  A first reference filter of 500 kOhm and 5 pF (64 kHz) still let the core's flicker give 58 fs through
  the taps at ss_hot, most of it from 30 to 300 kHz, and the error amplifier's tail, fed from pg, added
  its own share through the amplifier's loads. The filter is now 2 MOhm and the tail takes the quiet line.

Bypass switch that barely conducted
  The bypass of the vco mirror's filter was first a pmos whose source sat near 0.5 V. ibias_vco had only
  reached 41.5 uA when the timer tripped, crept on with the filter's 5 us and settled after 2.6 us at
  ss_hot, because its bulk at vdd raised its threshold. An nmos bypass settled it in 856 ns, and the
  bypass is now a wider pmos with its bulk on its source (see "Whole chip's operating point lost with the
  nmos bypass" below).

Quiet line not settled when the timer tripped
  With 20 pF on the quiet line and its 20 uA feed, the line had not settled when the bypass opened, and
  vbias, ibias_vco and vvar still moved at 5 us at ss_hot. We doubled the feed to 40 uA and took 12 pF.

vvar slewed too slowly
  The vvar output mirror slews 16 pF, and 5 pF more across the divider, at about 0.6 V/us, so vvar took
  2.5 us at ss_hot. A copy of the output device doubles the drive while the timer runs, and vvar now
  settles in 1.26 us.

Longer vco mirror lost current
  Drawing the vco mirror at 20/4 um raised its diode's VSG and lowered the drain of the folded sink, and
  ibias_vco fell by 3.5% at every corner (43.70 against 45.21 uA at ss_hot). We widened the sink from
  9.6 to 9.95 um, which gives 45.22, 52.00 and 60.46 uA at ss_hot, tt and ff_cold against 45.21, 52.10
  and 60.88 uA before.

vbias pull-down too weak for 50 pF
  With 50 pF from vbias to vdd the bench's off current rose to 27 uA at ss_hot, because the 16 um
  pull-down had not emptied the capacitor after the zero-state start. We widened it to 40 um, and the
  off current is 195 nA.

Whole chip's operating point lost with the nmos bypass
  With the vco mirror's filter bypassed by an nmos, the power bench's operating point of the whole chip
  at tt ended in NaN in the core pair's thermal node, and gmin and source stepping failed, as they did
  with the resistor alone and with a transmission gate (operating point of the bench's deck alone). A
  pmos bypass from run converges in 5 s, and with its bulk on its source and 8 um of width it also
  conducts near 0.5 V, so ibias_vco settles in 755 ns at ss_hot.

Loop bench and top netlist
--------------------------

Tank started by an .ic
  An ``.ic`` of vdd plus and minus 0.1 V on the tank nodes made the operating point fail (the HBT
  thermal limiter received NaN), because the coil shorts tp to tn at DC and the forced nodes drove a
  large current through it. The bench starts the tank with a 20 fC current kick from a source on the
  top's inner nets (``Ikick xtop.tp xtop.tn``).

PFD latched dn during the warm-up
  With the reference held low during a warm-up, the PFD latched dn on the first feedback edge. A
  reference that then started ahead of the feedback was paired with the wrong feedback edge, and the
  loop saw nearly a full period of error of the wrong sign. The bench now clears the PFD with one
  short reference pulse after a feedback edge before it starts the aligned reference.

Pump gated by cp_en during the warm-up
  Gating the pump with cp_en during the warm-up disturbed the mixed settling run at tt by 110 mV on
  vctrl and an 80 degree phase excursion (0.88 us to settle). The pump's replica loop starts from its
  disabled state and needs about a microsecond after en rises. The bench keeps cp_en high from the
  operating point on, as the logic does during acquisition.

Reference placed from a separate probe run
  Placing the reference from the feedback edges of a separate probe run failed on transistors (first
  error -38 degrees instead of +10, vctrl fell 335 mV in ten cycles). The prescaler free-runs near
  720 MHz until the tank has started, so the edge it settles on differs from one deck to the next. The
  transistor runs now find the feedback phase in the same run (stop, measure, alter, resume). The
  mixed run, whose twins start the same way every time, keeps the probe.

vctrl pulled down by a latched dn
  The PFD's operating point came out with dn latched high, and with the pump on it pulled vctrl from
  0.49 V to 0.09 V during a 7 ns warm-up. The operating point of the whole top also failed to
  converge with vctrl forced by an ``.ic`` or by an ideal source (it converged with neither, and with
  a source through 100 Ohm). vctrl is now held through 100 Ohm during the warm-up, which also takes
  the latched pump current, and the resistor is raised to 1 TOhm when the aligned reference starts.

XSPICE delays below 1 ps
  XSPICE delays below 1 ps are raised to 1 ps with a warning, so the twins use 1 ps for their gates.

Behavioural oscillator integrating its whole phase
  The behavioural oscillator first integrated its whole phase on a node, whose operating point came
  out at several volts from the integrator's shunt resistor. The integrator current is now held off at
  time zero and only the departure from the lock frequency is integrated.

Slow mixed settling run
  A settling run with the per-block twins of the oscillator and dividers and the transistor PFD took
  5.7 ms a point at 50 points per oscillator cycle (12 minutes for 1.2 us). The mixed run now uses a
  joint twin of oscillator and feedback divider, whose divided phase makes the feedback edge, and a
  10 ps step (4 minutes for 0.6 us at tt).

No operating point with the new blocks
  The whole transistor top found no operating point in the loop bench once the new blocks were in
  (nan in the npn13G2 thermal limiter, in every run with the pump on and in some fit levels without
  it). With the reference low at DC the PFD and both dividers start on one side, as in the power
  bench. Every deck now holds the reference high at DC and moves it by its falling edge, and every
  loop deck converges at tt.

Ten-cycle run failing at tt
  With the lock decision's magnitude checks, the ten-cycle run fails at tt. The first cycle's net
  charge is 3.63 times Icp times the starting error, and the phase error departs 1.87 degrees from the
  model's prediction. The pump's charge does not follow the phase error. After the warm-up's long dn
  state it gives 60 to 74 fC a cycle for about eight cycles, its sink falls to about half current
  below 0.4 V during a 1 ns pulse, and switch spikes of 200 to 400 uA on the 0.2 pF of C2 set the net
  charge. At 0.57 V its sign is wrong for a +10 degree error. Not fixed. The pump needs its switch
  charge cancelled and its sink kept in saturation down to 0.3 V. This was later mended by the
  pump's dump node (see "Ten-cycle run with the dump node" below).

Pump charge after cp_en rises
  After cp_en rises the pump adds about +31 fC every cycle for over 50 ns whatever the error, so the
  settling run swung to -124 degrees and took about 1.3 us to settle. The reference step now comes
  1.5 us after the pump is enabled.

Feedback edge moving after the tank starts
  The chain needs about 15 ns after the tank starts, and the feedback edge moves about 100 ps in that
  time through cml2cmos's input coupling. The bench realigns the reference before opening the hold.

Operating point lost at a fit level
  With the five-section varactors the whole top's operating point failed at the second fit level at
  tt and ff_cold (nan in the npn13G2 thermal limiter). That level is exactly vddl/2, and 0.1 mV away
  it converged, so the varactors were not the cause. A pair of npn13G2 on a shared emitter node fed by
  a MOS tail takes NaN in its self-heating node on the first Newton step unless the emitter node
  starts within about 0.1 V of its solution, as one prescaler pair on its own shows at ff_cold. Small
  decks recover by gmin stepping, but in the whole top the outcome depends on rounding. At ff_cold most
  levels then failed with gmin stepping, source stepping, noopiter, rshunt or a guess of the core's
  tail. The bench now keeps an operating point of the top (written at tt, band 2, 0.35 V) and starts
  the first operating point of a corner from it through .nodeset, and every later run of the top from
  that corner's own solution. The fit then converged at every level of bands 2 to 4 at ff_cold without
  stepping, and at tt and ss_hot after gmin stepping. A deck whose operating point still fails is run
  again with a guess of the core's tail voltage, then with noopiter.

cml2cmos resting mid-rail
  At tt and ss_hot cml2cmos rests balanced at DC, because its input is AC-coupled with both gates on
  one bias. fb and the CMOS gates behind it (PFD, div4, edgemon) then sit mid-rail, where the
  operating point is badly conditioned and needs gmin stepping even from a close guess. Not fixed in
  the loop bench. cml2cmos needs a few mV of built-in input offset so that fb rests at a rail.

Numerical error in the oscillator twin
  The settling run at ss_hot stopped on a numerical error in the oscillator twin (-1.18e174 squared
  out of range), after a Newton step had taken vctrl far outside the supply. The twins now clamp
  vctrl's excursion to 0 to vddl and square it as a product. Both ss_hot settling runs since reached
  their stop time with no error in the log.

Ten-cycle run with the dump node
  With the pump's dump node (merged from the pump's branch) the ten-cycle run passes at ss_hot and
  tt. The phase error falls from 9.46 to 1.09 degrees at ss_hot, where the model predicts 3.86, and
  from 9.89 to 2.67 at tt against 3.96. The first cycle's charge is 1.39 and 1.31 times Icp times the
  starting error.

Settling faster than the model
  The settling runs lock at ss_hot and tt, but settle in 0.100 and 0.040 us after the 10 degree step
  where the model gives 0.1265 and 0.0981 us (26.5 and 145.4% apart). The model takes a linear pump
  at the current measured across the step (118.0 and 161.8 uA), while the pump_charge bench reads a
  gain error of 27.3% at ss_hot and 22.4% at tt. Not separated further.

Loop with the 0.81 kOhm dump delay and the new pfd
  With the pump's 0.81 kOhm dump delay and the new pfd merged, the loop locks at every corner
  (ten-cycle run and settling run, signoff sim of the loop bench at each corner). The ten-cycle phase
  error falls from 9.37 to 1.87 degrees at ss_hot, 9.82 to 3.45 at tt and 9.85 to 3.97 at ff_cold,
  with first-cycle charges of 1.24, 1.17 and 1.23 times Icp times the starting error. The settling
  runs still settle about twice as fast as the model (0.0886, 0.0714 and 0.0743 us against 0.1912,
  0.1906 and 0.1737 us).

Model given the pump current over net on-time
  The loop bench gave the model the pump current measured as charge over net on-time across the step
  (96.6 uA at ss_hot), while the loop sees the charge over the phase error (118.9 uA), because the
  PFD's net on-time is not the phase error near zero. Recomputed from the loop helper's ss_hot
  waveforms, the model's settle time moves from 0.1912 to 0.1243 us against the run's 0.0886 us.
  We fixed it by giving the model the charge over phase error (settling_pump_gain_ua). This was later
  replaced, and the model now takes nothing from the settling run (see "The settling comparison was
  fitted to the run it judged" under Loop model).

Settling comparison ill conditioned at tt and ff_cold
  At tt and ff_cold that change moves little (119.3 and 114.8% apart). The model and the run fall
  alike after the step, but each overshoots by about the 1 degree band (1.15 degrees in the model
  and 0.93 in the run at tt) and returns slowly, so one ends its settling at the end of the fall and the
  other at the end of the tail. Not fixed. A loop with less overshoot would make the comparison
  well conditioned, which needs the filter's zero moved and the bandwidth rows rechecked. The
  comparison later went to one function with a 0.3 degree band (next note).

Settling comparison judged by chance
  The settling comparison read 40 to 119% apart at the three corners with a 1 degree band, because
  both responses overshoot by about 1 degree and each settled at the end of its fall or of its tail
  by chance. The run and the model were also judged by two functions with different origins and
  final values. Both now go through one function (``step_settling``) with a 0.3 degree band about
  each response's own static error, from the first reference edge after the step, over 200 cycles
  each.

Settling run too short for the comparison
  The 0.75 us settling run left 122 cycles after the step, and the fitted models need 155 to 175
  before the last 32 drift by under 0.1 degree. We first made the run 1.2 us with the step 0.55 us
  after the pump's start, by which time the model's acquisition from 10 degrees drifts by under 0.1
  degree over 32 cycles. At ff_cold the run's own acquisition was slower (a time constant of some 85
  cycles), its error still drifted by 0.105 degree over the 32 cycles before the step, and the bench
  gave no settle figure (loop bench of f304f3e at ff_cold). The step now comes 0.8 us after the
  pump's start in a 1.45 us run.

Loop bench over its 10 minute aim (open)
  The loop bench took about 25 minutes at ss_hot. The ten-cycle run cost most of it, 8 to 10 minutes
  for some 43,000 steps at 50 points a tank cycle, and 10 of its 14 held cycles were about 40% of
  that. The fit walked from band 2 with three levels a band and two fine levels, 8 to 11 whole-top
  runs of 30 to 40 s, and the settling run took 7.3 to 8 minutes for 2 us. These are the attempts.

  - We held the filter for 4 cycles (26,000 steps), started the fit at the fitted model's band
    nearest 10.85 GHz, fitted the lock voltage from three levels, and stepped the settling run
    0.4 us after the pump's start in a 0.75 us run, where the lock decision before the step still
    holds at ss_hot and tt. The runs at ss_hot took 14.7 minutes with the machine loaded (fit 2.81,
    ten cycles 7.92, settling 3.98), where the same ten-cycle run had taken 5.38 minutes on a quieter
    machine.
  - With the pump's 0.81 kOhm dump delay and the new pfd merged, the runs took 13.96, 12.44 and
    11.93 minutes at ss_hot, tt and ff_cold with the three corners running side by side (11.5 to
    12.8 minutes of wall time each), still over the 10 minute aim.
  - The longer settling run of the previous note adds about 2.7 minutes to the bench (1.45 us took
    5.7 to 5.9 minutes with the machine loaded, where 0.75 us would take about 3.1). The ten-cycle
    run gave the divider's timing to the settling run, so the two ran one after the other. The timing now comes from a run of its own
    at the lock voltage (1.0 to 1.5 minutes), and the ten-cycle run goes beside it and the settling
    run. The loop benches of ca45a4f, run one ngspice job at a time, took 16.5, 16.1 and 15.7 minutes
    of runs at tt, ss_hot and ff_cold. From their run times the bench takes about 9.5, 9.7 and 8.3
    minutes with two runs at a time, where the former order with the 0.75 us run comes to about 11.9,
    11.0 and 11.5 minutes under the same load. Two runs at a time were not measured here.

  The 10 minute aim is still open. The tank step is the lever left, and it moves every fit and
  transistor run together.

Settling comparison missing at every corner
  The settling comparison misses at every corner with the shared settle function, by 76.5%, 65.8% and
  22.5% at tt, ss_hot and ff_cold (run 0.2007, 0.2303 and 0.4038 us against the model's 0.3542,
  0.3820 and 0.3129 us, loop bench of ca45a4f, schematic, step at 0.8 us). The run comes back from
  its 1.2 to 1.4 degree overshoot in a few tens of cycles, while the model's 1.0 to 1.3 degree
  overshoot decays with the slow zero of the filter. The cause is the detector's gain, which is not
  linear near lock. Across the step the charge per phase error is 118.7 uA at ss_hot, but a straight
  line through each cycle's charge against its phase error gives 149 uA over the overshoot (-1.4 to
  -0.3 degree) and 31 uA from 5 to 10 degrees (272 and 41 uA at tt, 320 and 55 uA at ff_cold). So
  the run needs far less phase error after the overshoot to undo the charge of the fall. We made
  three attempts, all on the bench's own figures:

  * The shared function with the step at 0.55 us read 4.6% at tt and 227.4% at ss_hot (loop bench of
    1d79614 and bc0ac1f). The tt figure was chance. The run's tail lay 0.30 to 0.33 degree below its
    static error for cycles 40 to 58, and one cycle at 129 read 0.308 degree below it, which alone
    set the run's 0.3687 us (0.17 us without it).
  * With the model's linear pump swept from 123.5 to 250 uA, replayed from the first ss_hot run's
    figures, the model settles in 0.3716 to 0.187 us, never within 20% of that run's 0.1135 us. With its first
    crossing matched to the run's (160 uA, cycle 15.0 against 15.3) it takes 0.3037 us.
  * The model put through the run's own sequence, a 10 degree start and the step after the run's 193
    reference cycles, replayed from the first runs, gave 0.2971 us at ss_hot (162%) and 0.3034 us at tt
    (17.7% against the 0.3687 us that rested on one cycle).

  Not mended. A linear pump cannot give the run's tail, so the model needs the detector's charge
  against phase from the pump bench at the corner. The best figure is 22.5% at ff_cold, and the row
  is still open. The later model is in "The model's pump gain was the DC current" under Loop model.

Settling tail below the static error
  With the detector decks on the loop's fb edge ("Detector curve with a sharp fb edge" under Loop
  model), the model's static error before the step moved from +1.31 to -1.03 degrees at ss_hot,
  against the run's -1.12, but the settle times stayed 0.5627 us for the run and 0.3355 us for the
  model (40.4%; loop bench at ss_hot, schematic, signoff sim on the tree before 64c1ea5, with the
  detector's phases still taken from its schedule). The first zero crossings (cycles 21.73 and 22.70)
  and overshoots (1.48 and 1.38 degrees) agree. From cycle 90 to 199 after the step the run lies 0.46
  to 0.29 degree below its static error before the step and creeps back with a time constant of some
  240 cycles; before the step it drifted by 0.055 degree over 32 cycles, under the settle function's
  0.1. The model has no mode that slow. The pattern of the next note is under 0.01 degree there.

  The run's own cycles (phase at the pfd's inputs and net charge, from its waveforms) show what the
  tail is: from cycle 90 to 177 after the step the phase creeps from 0.47 to 0.35 degree below the
  static error while the net charge a cycle falls from -0.52 to -0.11 fC, just what empties C1's
  excess voltage (1.6 to 0.3 mV above vctrl) through R1 with R1 C1. So in the loop the charge is only
  -0.1 fC at 0.35 degree below the balance. The detector curve of the model bench, measured again with
  points at 0.25, 0.5 and 0.75 degree (signoff sim of 99e43d0, refitted), gives 1.2 to 1.5 fC a degree
  there, with no flat stretch.

  A scratch replay put the run's own phase sequence, from 30 cycles before the step to 200 after it,
  one cycle each, into the model bench's detector deck (pfd, cp and lpf, fb through the prescaler's
  last cell and cml2cmos, the bias block's currents as ideal sources; CI run of 63c9788's ss_hot
  waveforms, tree of c4dd8ae). The pump's replica amplifier does move in the replay: ntrim falls by 15
  mV during the step's up pulses, overshoots by 4.4 mV near cycle 70 and comes back over some 100
  cycles. But the replay's charge in the tail stays 0.35 to 0.4 fC a cycle more negative than the
  run's at the same phases, 1.4 to 1.6 fC a degree below its own balance. So pfd, cp and lpf alone do
  not give the run's tail, and what the replay leaves out is where to look next: the bias block's
  lines into the pump, the twin's fb edge into cml2cmos, and lo_ctrl's signals. The same replay with
  the bias block itself in place of its currents found no operating point (transient op, timestep too
  small), so that candidate is not tested yet, nor the others.

  In the signoff run of 81fcad6, with the extracted divider, the retuned tank, the refitted model and
  the new seed, the comparison reads 10.7, 5.8 and 8.9% at tt, ss_hot and ff_cold (run 0.3292, 0.3000
  and 0.4042 us against the model's 0.2939, 0.3173 and 0.3683 us), so settling_agreement is met at
  every corner. At ss_hot the loop locks on band 1 at 0.655 V (0.611 V in the CI run of 63c9788),
  with a static error of -1.47 degrees in the run against the model's -0.93. The earlier tail was not
  studied again in this run, so its cause is still not found.

  In the CI run of 63c9788, with those points and the phases read at the pfd's inputs,
  settle_error_pct reads 2.4% at tt and 10.8% at ff_cold, both met, and 44.4% at ss_hot (model 0.3128
  us against the run's 0.5627 us), where the static errors before the step agree (-0.93 and -1.12
  degrees). This is the fourth record of the settling comparison.

  With the new lock verdict (the twin started 1 MHz slow, the step at 324 cycles after cp_en and a
  record of 324 cycles sized from the model's tail; loop bench at ff_cold, signoff sim of 20ff50b,
  today's blocks), the run holds 0.52 degree from cycle 80 to the step and comes back to 0.52 by
  cycle 100 after it. At 1.915 us, some 320 cycles after the step, one cycle takes -0.87 fC, and the
  error then rises to about 0.88 degree within some 25 cycles and stays there to the run's end. vctrl
  returns to the same 0.6355 V, so the pump's balance moved rather than the oscillator, and the pfd's
  up pulse peaks at 1.17 V after the shift against 1.146 V before. hold, cp_en and far do not move
  there, and the four-cycle pattern keeps its phase, so a slip of either div4 is ruled out. The run thus
  sits at either of two levels about 0.37 degree apart: the run of 9ca57e7 sat at 0.886 before the step
  and dipped to the lower level after it, this one sat at the lower level until 1.915 us. The bench's
  own balance run at ff_cold puts the balance at 1.03 degree, nearer the upper level. The record now
  ends 0.367 degree from its static error, so settle_error_pct gives no figure at ff_cold. At tt the
  run holds -0.20 degree throughout (balance +0.30) and reads 8.1%. The element that switches is not
  found yet. It might be a latch in the pfd or a bias line into the pump, and the next step is to save
  the pfd's inner nodes and the pump's bias lines across 1.9 us at ff_cold.

Pattern every fourth reference cycle
  The settling run's phase error carries a pattern that repeats every fourth reference cycle, the
  rate of lo_ctrl's clock from div4. At ff_cold one cycle in four reads 0.2 to 0.3 degree below its
  neighbours, and at tt single cycles read about 0.25 degree low in the first 100 cycles before the
  step. It moves the straight-line drift over 32 cycles by several hundredths of a degree. Not
  separated yet, whether it comes from div4 and the logic's bridges or from the time step.

Fit operating point needs source stepping at tt
  The fit's operating point at tt still needs source stepping after dynamic and true gmin stepping
  fail, both in the seed run (44 s) and in the first level run started from that seed's own solution.
  Not mended (cml2cmos rests mid-rail, as noted above).

Operating point seed from an older divider
  The loop bench's stored operating point of the top (benches/loop/seed.ns) dated from the HBT
  latches at 0.3 V and the four-instance buffers. With the extracted divider the top's operating
  point at ss_hot, band 1, failed from every starting guess, and so did the power bench's at tt,
  which had no start (signoff run of 2e24ee7). A seed written at tt, band 2, from the old one failed
  as well. The seed is now written at tt, band 3, on the extracted divider (benches/loop.py
  --write-seed with that run's netlist). The ss_hot deck converges from it in 38 s, and the power
  bench's deck from it too (scratch runs of those decks), so the power bench now starts from the seed.
  In the signoff run of 81fcad6 the loop bench locked at every corner from it, but the power bench's
  transient still found no operating point at tt, although an op of the same deck converged. With
  .option noopiter, which goes straight to gmin stepping, the transient's own converged (scratch run
  of that deck), so the power bench now tries noopiter first and then the loop bench's other starts.
  The power bench at tt then gave 26.39 mW (signoff sim at tt).

lo_ctrl never reset in the settling run
  The settling run holds rst_n low from time zero and raises it at 2 ns, before div4 gives its first
  clock, so Icarus saw no falling edge at lo_ctrl's asynchronous reset. Only the registers that the
  preset forces were known. far_clr and the trim code stayed unknown, which the bridges passed on as
  low, so the pfd's far latch, set in the first nanoseconds, stayed set through the whole run, and
  the sequencer closed the loop about four clocks after the reset through its unknown state rather
  than after the cut start-up wait (benches/loop.py --form settling at ss_hot on 3cb6409). A scratch deck
  of lo_ctrl and its bridges on ideal sources showed it (far_clr never toggled, trim read 0). The wrapper
  now gives lo_ctrl a falling reset edge 1 ps after the start, and it holds the preset until the
  reference gap that the reset leaves has passed the synchroniser, since that gap clears the start-up
  timer. A unit test runs the wrapper in Icarus with rst_n low from time zero.

  With the reset, lo_ctrl sets lock 2.183 us after cp_en at every corner, and settle_error_pct reads
  8.2% at tt and 2.7% at ss_hot (10.7 and 5.8% before). At ff_cold the run's tail now sits 0.4
  degree below its static error until cycle 165 after the step and comes back by cycle 190, so the
  200-cycle record drifted by 0.53 degree over its last 32 cycles and gave no figure. The record is
  now 250 cycles, on which the run settles in 0.5046 us against the model's 0.3683 us (27.0%, open).
  vctrl moves by under 0.5 mV through that return, and lo_ctrl's outputs hold still apart from
  far_clr's regular toggling, so we take it for the settling tail noted above (not yet shown).

Whole chip
----------

Power bench operating point
  The power bench forced the tank with an .ic across the coil, which broke the whole top's operating
  point. A 20 fC kick across the tank replaced it and the bench converged at tt. Later block changes
  broke it again, with nan in the npn13G2 thermal limiter under every stepping method. With the
  reference low at DC the PFD and both dividers start on one side. The bench now starts the reference
  high, and the operating point converges at tt. A 0.3 ns check at ff_cold still does not converge,
  and the row is held at tt only.

Runs that read the kit's init file empty
  In the clean-clone CI run of f5900de the loop bench failed at every corner: the fine fit runs at
  ss_hot and ff_cold and the ten-cycle run at tt stopped on "Unable to find definition of model
  res_rppd", with ngspice reporting no compatibility mode, so .spiceinit had been read empty. The
  shared runner copied the kit's .spiceinit into each run's folder, and two runs that share a folder
  start side by side (the two fine levels, and the ten-cycle run beside the divider run), so one
  copy truncated the file while the other's ngspice was reading it. The runner now writes it to a
  file of its own and renames it into place, and a test reads the file while four threads replace it.
  The loop benches of 99e43d0 then ran at all three corners.

Logic's lock state lost in the power bench
  A nodeset could not hold the logic's lock state in the power bench, because gmin stepping starts
  from zero and resets every flip-flop. Every node of the gate netlist, cell internals included, is
  now forced with .ic from a gate-level run in lock, and the logic runs in a deck of its own at its
  own time step (one deck with the chip would cost about 0.37 s a point at the oscillator's step).

Power bench's operating point by the transient fallback
  In the clean-clone CI run of 13feadb the chip deck of the power bench failed gmin and source
  stepping at tt, fell back to ngspice's transient operating point and ran past its 12 minutes. Our
  signoff sim at tt of 13feadb took the same fallback and gave 26.39 mW with vctrl near 0 V at the
  start. The PFD rests with dn set, so with the pump on and the filter free the pump pulls vctrl to
  ground at DC, and source stepping then fails. Plain Newton and gmin stepping end in NaN in an
  npn13G2 thermal node on this deck even from its own solution (scratch op runs at tt), so neither
  the order of the starting guesses nor noopiter could make it converge the same way every time.

  The bench now holds the filter input at the seed's 0.35 V through 100 Ohm, which the control block
  opens at 0.9 ns, and goes straight to source stepping. That converged in about 25 s with holds of
  0.30, 0.35 and 0.40 V, and failed without the hold. The transient fallback is cut to 0.1 ns, and
  the bench fails with a message when its log shows the fallback (a run with the hold opened from the
  start failed so after 252 s). The power is unchanged at 26.39 mW (signoff sim at tt of 85fe39e,
  extracted divider). That run took 7.7 minutes (chip 218 s, logic 244 s), and the bench now has 15
  minutes.

Logic
-----

amp_hi left high after one step of trim refinement
  One step of trim refinement left amp_hi high in lock for up to 2.2 us, because the fitted trim code
  moves 1.1 to 1.3 codes a band (9 at band 0 to 17 at band 7 at ss_hot). The refinement now walks one
  code at a time to the highest code with amp_hi low, and a relock onto a new band refines it too.

Lock flag came last
  With a fixed 2.0 us acquire wait the lock flag came last, and the lock time read 18.2 to 19.0 us.
  The lock check now starts 0.73 us after the loop closes, and the lock time is 16.95 to 17.69 us
  (logic bench on the three fits).

Single write of N went to a manual acquire
  A single write of a new N with cal_en high after manual mode went to a manual acquire. cal_en is
  now taken from the same CTRL frame.

Density rules on the routed logic
  The flow's KLayout deck gave ten markers on lo_ctrl's GDS, all of them global density rules over
  the block's own box. Activ read 23.0% and Metal1 to Metal5 read 16 to 34% with the flow's metal
  fill, under the 35% floor, because a bare block has no chip fill around it, and the kit's filler
  fills only inside a seal ring. A scratch run at 70% utilization left nine markers.

  flow/fill.py now lends the block a seal ring on a scratch copy, runs the kit's Activ/GatPoly and
  Metal filler inside it and copies the filler shapes back. At the Metal filler's batch distances
  (1.5 to 2 um) seven markers were left. At its 0.42 um floor Metal1 to Metal5 read 36 to 50%, and
  Activ stayed at 31.6%, because its fill fits only in the margin (58b83ac). A scratch flow at 65%
  utilization reached 36.3% Activ but left Metal2 at 30.7%. The rows now take decaps ahead of the
  fill cells, which brings Activ to 39.7%, and the CDL lists the fill cells for LVS. The flow bench
  reads 0 markers and LVS matches (2243d8e).

Lock state of the routed netlist
  flow/lock_state.py stopped twice on the routed netlist. Icarus could not reach the flow's escaped
  register names (such as trim_code[0]$_DFFE_PN0P_) by a hierarchical reference, so the gate-level
  bench now renames the instances in order. The clock tree's nets were then high in the snapshot,
  because it was taken just after a rising clk edge, and the flip-flops' masters did not follow D. The
  power bench starts with both clocks low, so the snapshot is now taken after the falling edges of
  clk and fb4. The synthesised netlist gives the same lock state as before.

Loop model
----------

The model's pump gain was the DC current
  The detector gives 1.43 to 1.44 times the pump current per unit of phase error at its static
  offset at tt and ss_hot (model bench, schematic, b6b5e74), 0.81 to 0.88 at 30 degrees, and the
  model took 1.0 everywhere. With the measured slope the old filter put the highest N = 31 bandwidth
  at 7.65 MHz at tt and 8.46 MHz at ff_cold. The model bench now measures Q(phi) with the pfd, the
  pump and the real filter, the edge model delivers that charge each cycle, and the linear rows take
  its slope. R1 came down from 9.8 to 6.9 kOhm (sizing/lpf.py), which gives 3.9 to 5.7 MHz at tt.

The settling comparison was fitted to the run it judged
  The loop bench gave the model the charge per phase error measured across the step in the settling
  run itself, so the comparison could not fail on the pump. The loop bench now runs the model
  bench's filter, pump and detector runs at its corner (benches.model.block_parameters) and gives
  the model nothing from the settling run.

Two values of C3
  The model took C3 as the filter's fit plus the oscillator's and vcmon's load at 10 MHz, the
  largest over the window (0.439 pF at tt), and the loop bench took the oscillator alone at the lock
  voltage (0.294 pF). One function (filter_elements in benches/loop/fit.py) now gives both benches
  the filter's own capacitors plus both loads, the largest over the window (0.445 pF at tt).

A stale fit passed unnoticed
  model/fitted/ was last written before the new pfd and pump, with pfd_reset 134 ps at tt against
  96 ps from the present blocks, and nothing compared the two. The model bench now compares its
  fresh fit with the committed one in five project rows (band curves within 10 MHz, gains, pump
  currents and the reset within 5%, trim codes exactly). The first refit (b6b5e74) read 40.8% on the
  detector gain and 28.5% on the reset at tt against the old files.

Detector curve with a sharp fb edge
  The model bench's pump and detector decks drove fb from a 60 ps source through 100 Ohm, while the
  pfd holds up back by about 20 ps for cml2cmos's slow fb edge. The model's Q(phi) therefore crossed
  zero at +1.31 to +1.46 degrees where the transistor loop held -1.12, -0.10 and +1.16 degrees at
  ss_hot, tt and ff_cold before the step (loop bench, CI run of 589f17d). The decks now take fb from
  the pfd inputs of the pump bench (the prescaler's last cell and cml2cmos, with its other loads on
  ref and fb), after 8 warm-up cycles and a run that reads the converter's delay, and Q(phi) is read
  against the phase measured at the pfd's inputs in each cycle rather than the schedule's. The model
  bench now puts the balance at -0.93, +0.45 and +1.14 degrees (schematic, signoff sim of 64c1ea5,
  refitted), against -1.09, +0.40 and +1.24 from the pump bench's lock run (CI run of 589f17d).

Rows carried by a two-point slope over 1 degree
  The bandwidth and margin rows took Q(phi)'s slope between two points 1 degree either side of the
  offset, where the curve's local slope runs from below zero to several times the pump current. A
  straight detector of 1.0 through the same offset put the committed fits at 2.40 to 4.00 MHz
  (sizing/lpf.py on model/fitted of 0672bdb), under the 3 MHz row. The rows now take the
  least-squares slope over 2 degrees and over 10 degrees either side and print the worse, and the
  curve beyond 30 degrees goes on at its own slope between 20 and 30 degrees. The filter was sized
  again for a detector of 1.0 (R1 11.5 kOhm, C1 30 pF, C2 0.4 pF, R3 5 kOhm).

Bias block in the model bench's transient decks
  With the bias block instantiated beside the pfd, the pump and the feedback converter, the
  transient's operating point failed at ss_hot and ff_cold (npn13G2's thermal limiter got NaN, gmin
  and source stepping failed, model bench of 5dbeb4c), while the filter run's own operating point
  with the same block converged. Those decks take the block's output currents from the filter run's
  operating point again. The pump noise run keeps the block, and its operating point converges at
  ss_hot through dynamic gmin stepping.

Filter pumped high before the detector run at ss_hot
  With the new filter the model bench found no static offset within 8 degrees at ss_hot (make refit
  on e47a368): every cycle lost about 10 fC, and vctrl sat at 0.94 to 1.06 V where the run holds
  it at 0.57 V. The pfd's operating point held up set, so the pump drove the filter to 1.12 V
  against the hold switch before the first edge (operating point of the same deck). The detector
  deck now enables the pump half a nanosecond before the first warm-up edge.

Loop rows over 7 MHz with the present detector
  The filter is sized for a straight detector of 1.0 times the pump current (3.45 to 6.08 MHz and
  56.7 degrees in the model's sweep on the fits). The present pfd gives 1.40 to 1.53 times the pump
  current over 2 degrees either side of its offset and 1.14 to 1.18 over 10 degrees, so the model
  bench reads up to 8.30 MHz at tt, 7.70 at ss_hot and 8.13 at ff_cold, with 48.2 degrees least at
  ss_hot (make refit of 5189ead). The least bandwidth spans 1.76 to 1 over corners, bands and the
  window, and the detector's slopes add 1.5 to 1 more, over the 7 to 3 that the row allows, so no
  one filter holds both detectors. The rows stay open until the pfd is linear.

Continuous integration
----------------------

CI run over its 30 minutes (open)
  The specification aims CI at 30 minutes on 8 cores. Clean-clone runs took 35.2 minutes (0241211),
  43.1 (589f17d), 54.3 (63c9788) and 52.5 (607f11d). These are the attempts.

  - The loop bench's fit and runs cut (0241211, 'Loop bench over its 10 minute aim').
  - The model bench's two jitter ratios side by side and the loop bench's block runs beside its fit
    (63c9788), which the heavier decks of the fidelity fixes outweighed.
  - Eight pump runs side by side took 74 to 78 s each where one alone took 79 s (signoff sim of the
    pump bench at tt, 5cf57c9), so the machine's cores are real, and CI's runs were slow because of
    threads beyond eight and the order in which signoff queues the rows (osc, model, pump and quad
    samples, then power and the loop). The pump bench made every held run in each of its 60 samples,
    though only the spur is sampled: it now makes the spur in one run at the lock voltage (27 s
    against 79 s at tt), and the held runs are the detector bench at the corners alone. The model
    bench's jitter runs start once the band fits are in, beside the detector curve (247 to 180 s at
    tt alone, the same figures). The sizing scripts run side by side (110 to 22 s), the unit tests
    beside signoff, and the loop bench's fit runs its first pair beside the middle run at the fitted
    model's lock voltage, with the divider and ten-cycle runs no longer waiting for the block runs.
    The clean-clone CI run of a227bd6 took 41.1 minutes (2467 s): rows 1976 s, faults 436 s, build 53 s
    with the unit tests beside signoff. The loop bench was dispatched 986 s into the rows, after the
    120 samples (1313 s before), and ran 15.6 to 16.4 minutes a corner under load (11.2 minutes alone
    at tt), so it ended the rows.

  The aim stays open. What is left sets the end of the loop bench: its dispatch after the sampled
  rows, which the specification's order of rows fixes, and its settling run of 1.45 us at 50 points
  a cycle, 6.6 minutes alone. With the extracted divider in the chip's benches, its fingers merged,
  the clean-clone CI run of ab20318 took 41.1 minutes again (2468 s: rows 1922 s, faults 480 s), with
  the loop bench dispatched about 970 s into the rows and 15.5 to 15.9 minutes a corner.

pump_charge bench over its time-out beside the loop bench
  In the signoff runs of 2e24ee7 and 81fcad6 the pump_charge bench's tt run ran over its 6 minutes
  while the loop bench ran beside it (its ss_hot run ended at 6 minutes 1 s), so its rows gave no
  value at tt. The bench now has 10 minutes, and the clean-clone CI run of ab20318 gave every corner.

Time-outs from quiet runs tripped in CI
  The bench time-outs of 4f79d7f were about twice each bench's quiet run. Under the CI's load the
  same benches ran close to them (the clean-clone CI run of 4f79d7f: osc_tracking 4.9 of 5 minutes,
  a quad sample 0.9 of 1, a pump sample 1.5 of 2, power 11.7 of 15), and the next CI run on this
  machine, about 12% slower in all (3622 s against 3230 s), failed the chip's spec check after its
  rows, with every listed miss otherwise unchanged. Each time-out is now about twice the bench's run
  under load in the CI run of 4f79d7f, which is its slowest recorded run.
  With the detector, pump_charge, model and loop benches run side by side at every corner (about 22
  ngspice runs on the 8 cores, signoff sims of 9926247), the detector bench passed 6 minutes at
  ff_cold, pump_charge took 11 minutes and model 13, so these have 12, 24 and 28 minutes, and the
  loop bench, whose record now follows the slower tail of the new filter, has 60.

Clear at the switch-gate rails too long (open)
  The detector's charge rises 1.35 to 2.4 times as fast as the skew near the balance, because the
  clear comes from light inverters on the set nodes and starts while the later side is still
  switching. In a scratch deck of the pfd and the pump alone at ss_hot (the sizing deck's, with sharp
  inputs, 25 fF on each and an ideal 50 uA bias, on 0672bdb) the arm at zero skew falls to half
  before upb has, the later side's set node stops at 75 mV, and up reaches only 1.03 V of 1.14 V.
  We tried three clears that wait for the switch gates, in the same deck.

  - Clear stacks gated by up and dn themselves, with the light inverters removed. The charge slope is
    1.01 to 1.08 times Icp from -60 to +60 ps (1.04 fitted), but the switch gates are on for 209 to
    216 ps at 5 ps of skew.
  - The same with larger pump drives (14/7 and 14/10 um), a faster first drive stage and 12 um set
    stacks. The added load ate the gain, and upb and up are on for 195 and 208 ps.
  - Each set node lifted by a pmos stack on upb and dnb, with each arm emptied by its own drive and
    the arm's pull-up removed. The lift turns itself off as soon as upb rises, the set node stalls
    near 1.04 V, and the pulse at upb grew to 175 to 192 ps.

  The first attempt gives the budget of a clear at the rails, at ss_hot with the switches' gate load,
  counted from the later input edge at the pfd.

  =================================================  =========
  Stage                                              Time
  =================================================  =========
  input buffer and clock to set node (not in pulse)  92 ps
  set node to switch gates at half swing             94-100 ps
  upb from half swing to its rail                    20 ps
  up from half swing to 90%                          55 ps
  arm emptied to half (from upb at half swing)       50 ps
  set node pulled up                                 56 ps
  first drive stage and pump drive                   109 ps
  switch gates on (upb)                              215 ps
  =================================================  =========

  After the rails the loop is four gates of 45 to 60 ps at ss_hot, against the 127 ps of today's
  pulse at upb in the same deck. Within 150 ps the clear must reach the switch gates through at most
  two gates after the rails, which means forcing the first drive stage directly, or a smaller swing at
  the switch gates. Neither was built. The pfd keeps its early clear, and detector_gain stays open.


Reference copy of cml2cmos's output stage inside the pfd (reverted)
  To put ref and fb through the same circuit, ref passed a copy of cml2cmos's output inverters inside
  the pfd, loaded as fb is, with the ref trim taken out. The detector bench, which times ref after
  the copy, read -0.40 to +0.41 degrees at vddl/2 at every corner, but +1.56 and +1.47 degrees at
  vctrl 0.3 V at tt and ff_cold, and a gain of 1.54 to 2.40 (signoff sim of the detector bench on the
  pfd branch's 5d7d073, schematic). The other benches time ref at the pfd's port, so they saw the
  copy's 30 to 60 ps as an offset, and the model bench at tt found no static offset within 8 degrees
  (signoff sim of 4ba849f). The change was reverted. The copy must come with every bench timing ref
  at the same point, and ref and fb through the same circuit stay open under static_phase_error.

Logic bench and two faults after the refit (open)
  The clean-clone CI run of fbe1ffe took 48.1 minutes and failed the chip's configuration on three
  items not yet listed. Four of the logic bench's cases failed at ss_hot on the model refitted for
  the new filter, with the LO frequency 1.15 to 1.35 ppm off N times the reference in lock, and the
  search_direction and r1_1k faults could not be judged because their rows (logic_bench and
  phase_margin_n31) fail without them. All three are in the pending list until the logic bench's
  lock check is run again on the slower tail and the pfd is linear.

Spur run with no operating point at ff_cold (open)
  Moving the vdd rail on Metal4 0.04 um down, to keep it 0.26 um from the hold gate strap (M4.e),
  takes about 0.7 fF from each clock gate to vdd in the divider's extraction. In the clean-clone CI
  run of 72bf61e the pump bench then found no operating point for the spur run of ff_cold mismatch
  sample 15 (transient op failed, timestep too small), and that sample's deck failed the same way
  when it was run again alone. The other 59 samples gave -75.3 dBc worst. The runs of 25570f9 and
  1a15c93 gave every sample. Nothing has been tried on the operating point yet, and ref_spur is in
  the pending list until that sample gives a value.

  The same change moves the oscillator by about 4.8 MHz at ff_cold (the loop bench's fit at 0.63 V,
  run alone at ff_cold on both extractions, schematic blocks), and the loop bench's verdict at
  ff_cold turns on it. With the hold pair and all above it moved up 0.04 um instead (1a15c93), the
  loop bench at ff_cold stopped on a 0.139 degree drift of the run's static error over the 32
  cycles before the step, against 0.1 at most, in CI and again alone. The layout before the change
  and the rail shift both passed that run (loop bench alone at ff_cold, on the CI's header and
  netlist). The cause of the drift is not found.
