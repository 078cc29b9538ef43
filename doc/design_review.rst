Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and who read only the
specification, its limits and the plan. They worked concrete cases by hand and reported faults that they
could show. A second reading of the plan added six more cases (R1 to R6), and a review of the revised
plan after the first transistor loop added DR11 to DR15, and a review of the first locked loop added
DR16 to DR25. Each fix below is part of the design, and the
last column names the row, run or test that covers it now, or says plainly that it is still open.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR1
     - With the tank at vdd through the centre tap, a MOS varactor tied across vctrl stays in strong
       inversion over the whole window. Kvco comes out near 80 MHz/V and the bands leave holes.
     - blocking
     - Varactors AC-coupled through cmim and biased from vvar through rppd, in sections with staggered
       bias so that the local gain stays within 0.7 to 1.3 of its mean.
     - osc rows tuning_low, tuning_high, band_overlap at every corner
   * - DR2
     - Eight bands 150 MHz apart and 270 MHz wide span 1.32 GHz, less than the corners need, and at
       ss_hot a band reaches only 81 to 108 MHz from vmid against a search error of 117 MHz.
     - blocking
     - About 160 MHz spacing and at least 310 MHz a band over the window at ss_hot, spanning 1.43 GHz.
     - osc rows at every corner; logic bench case target_on_band_boundary
   * - DR3
     - Icp R1 = 3 V was set for a gain that the bands cannot have, so the crossover reached 7.05 to
       8.05 MHz at N = 30.
     - blocking
     - Icp R1 near 1.5 V for 4.5 MHz at the mean gain. The model sweeps bandwidth over vctrl and bands.
     - model rows loop_bw and phase_margin at every corner
   * - DR4
     - An 8-bit band count wraps at 256, so a band above the target reads as far too slow.
     - serious
     - Ten-bit counter and a signed error against the window length.
     - logic bench case band_one_count_above (ERROR reads +1)
   * - DR5
     - A 64-cycle count window cannot see a failed acquisition or a drift of 30 to 50 MHz.
     - serious
     - The pfd sets a sticky flag far on long up or dn pulses, and vcmon watches vctrl. Lock needs 128
       cycles with far clear and vctrl inside the window.
     - far's threshold in the detector bench; logic bench cases failed_acquisition, vctrl_drift and
       phase_hits_in_lock
   * - DR6
     - A threshold fixed to ground does not track the base-collector limit, so V_BC reaches +35 to
       +80 mV at ss_hot.
     - serious
     - vbias from an HBT replica and vthr from vdd and vbias (see R4). Amplitude planned near 0.25 V.
     - osc row bc_reverse_margin at -40 and 105 C at every corner
   * - DR7
     - A stopped reference freezes lo_ctrl with lock set, and a stopped feedback stalls the count
       handshake.
     - serious
     - edgemon on reference and feedback. ref_ok low clears lock without a clock and parks vctrl at
       vmid. Every handshake has a time-out.
     - presc rows edgemon_holds and edgemon_timeout; logic bench cases stopped_feedback and
       reference_gap_in_lock; the reset test with the clock stopped
   * - DR8
     - CI time was undercounted at about 250 core-minutes.
     - serious
     - 20 samples, a loop bench that fits only what settling needs, split runs where a full transistor
       run is too long, and the time per point measured first.
     - CI wall time recorded in the README
   * - DR9
     - The I/Q budget left out the MOS clock pairs, whose mismatch alone reaches about 0.9 degrees
       worst of 30 samples at 10/0.13 um.
     - serious against the target
     - Clock pairs near 30/0.13 um, their gate load counted in the band plan, and the 1 degree target
       split over four terms.
     - quad rows iq_phase_error and iq_phase_error_stretch, 20 samples at every corner
   * - DR10
     - Slips in the tables: cp power, trim time and the bound on vbias.
     - minor
     - cp at 0.7 mW, trim at 1.83 us, and A below vdd - VBE - Vdsat.
     - power row at typical

Second reading (R1 to R6)
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The trim is set once at start-up. Trimmed at 105 C and cooled to -40 C in lock, vbias rises
       with VBE while the amplitude stays, so the base-collector junctions go into forward bias.
       The osc bench shows the size of it: at tt the code that the search picks at band 0 falls
       from 14 at 105 C to 6 at -40 C.
     - serious
     - lo_ctrl keeps peakdet enabled in lock and steps the trim down one code at a time while
       amp_hi is high. An osc case trims at 105 C and then cools to -40 C with this tracking.
     - logic bench cases cooling_after_trim and trim_tracking (model with the osc bench's slope);
       the osc_tracking bench's rows tracking_bc_margin and tracking_amplitude, trimmed at 105 C
       and cooled to -40 C on transistors at every corner
   * - R2
     - One bandwidth printed per ratio can pass a two-sided row although a swept lock point
       misses 3 or 7 MHz.
     - serious
     - The model prints, for each ratio, the swept bandwidth farthest from 5 MHz, the centre of the
       limits, and its selection is tested with a low and a high outlier.
     - the model bench's printed selection, and its tests with a low and a high outlier in both
       orders
   * - R3
     - After a reference gap the sequencer's next state is undefined, so lock can rise at once with
       the oscillator far off, or stay low for good. A gap inside a count window picks a wrong band.
     - serious
     - ref_ok low forces the sequencer to Acquire, or to Start while calibration is unfinished,
       without a clock. Only the Lock step sets lock. The logic bench gets gaps in lock and in a
       count window.
     - logic bench cases reference_gap_in_lock and reference_gap_in_count_window
   * - R4
     - A follower on the tank sees vdd + A - VBE, and a divider between vdd and vbias can never
       reach it, so amp_hi would be high at every code and the trim would end at code 0.
     - serious
     - peakdet has a vbias port. Its inputs are AC-coupled onto vbias, and vthr is an rppd tap at
       vbias + 0.36 (vdd - vbias) from the bias block, followed by a replica of the detector's
       follower. The search ends on codes 3 to 24 over the corners and temperatures.
     - osc row bc_reverse_margin, and the project's rows trim_inside_range_band0 and
       trim_inside_range_band7 at every corner
   * - R5
     - No bench started the bias from its zero state, so a band gap stuck at zero current or slow to
       settle would pass every row, and the Start wait of 1.0 us was assumed.
     - serious
     - The bias_start bench enables bias from the zero state at every corner with its loads. vvar
       settles in 1.4 to 2.4 us, so the Start wait becomes 3 us and the lock budget 18.2 us. The
       settling times go into the model when it is built.
     - the project's rows bias_start_vbias, _vvar, _vthr, _vmid and _ibias at every corner
   * - R6
     - far is held until clr, but a registered far_clr cannot pulse within each clock. With a level
       clear the literal RTL holds far low for good, and lock is asserted while the loop slips.
     - serious
     - clr is a level in the pfd: far stays low while clr is high and sets again 0.17 ns after clr
       falls if the error persists (one scratch run at tt, not kept as a bench). lo_ctrl sends far_clr as a one-clock
       pulse only after far was sampled, with a clear-free clock before the next sample.
     - the detector bench's clr checks (far low while clr is high, set again after it falls), and the
       logic bench case phase_hits_in_lock with the far_clr rhythm

Review of the revised plan (DR11 to DR15)
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR11
     - A pump step loaded per band corrects a spread that the loop never sees, because the band-mean
       gain at lock is fixed by the lock frequency. The real lock at ff_cold and N = 30 reached 7.05 MHz.
     - serious
     - No per-band table. The model sweeps every band that can hold the lock frequency over the whole
       window, and the pump runs at code 1 of its two-bit step (0.8 of 150 uA). The CP register resets
       to 1.
     - model rows loop_bw_n30 and loop_bw_n31 at every corner (open: the least swept bandwidth is
       1.8 to 2.6 MHz, because the local gain spreads 4.3 to 1 over the window)
   * - DR12
     - With C3 at 0.5 pF the margin is 53 degrees at 7 MHz, and more varactor capacitance on vctrl
       takes it under 50.
     - serious
     - The model bench measures the capacitance on vctrl (varactors and vcmon, about 0.3 pF) and the
       filter is sized for 55 degrees at the highest bandwidth: R1 9.8 kOhm, C1 20 pF, C2 0.2 pF, R3
       8 kOhm, C3 0.1 pF drawn.
     - model rows phase_margin_n30 and phase_margin_n31 at every corner (57.0 degrees least); the
       planted fault r1_1k fails phase_margin_n31
   * - DR13
     - Lowering vbias's offset over a VBE raises peak VCE past the kit's 1.6 V at fast process and
       105 C.
     - serious
     - vbias is a fixed drop of about 0.39 V below vdd from the band gap through rppd, and the tail DAC
       is drawn for the lower headroom.
     - osc rows bc_reverse_margin, peak_vce, base_current_forward and amplitude_floor at -40 and
       105 C at every corner
   * - DR14
     - The ten-cycle sign test passed a dead loop, and a magnitude test on the first cycles failed a
       correct one.
     - serious
     - The run measures the oscillator's own frequency in its warm-up, the model predicts the
       per-cycle errors, and only the first cycle's charge is held to a factor of 2 of Icp times the
       starting error. A phase ramp is rejected.
     - tests of the lock decision with a dead pump, a reversed pump, a ramp and a large static
       offset; the loop bench's ten-cycle run at every corner (open: the pump's charge error fails
       it, see the pending list)
   * - DR15
     - A settling run with peakdet and lo_buf on transistors steps at the tank frequency and costs as
       much as the full transistor run.
     - serious
     - The settling run keeps the loop path on transistors and makes only the oscillator and the
       dividers behavioural, fitted in the same bench run with their delays. The tank's other loads
       sit in the oscillator's fit.
     - the loop bench's run time, printed with its figures (11 minutes for the ten-cycle run at
       ss_hot), and the CI wall time

Review of the first locked loop (DR16 to DR25)
----------------------------------------------

The logic, the model and the transistor loop at three corners were read against the netlists, the
CI run's waveforms and the code, and the revised plan was read after them. DR16 to DR20 come from
the tree, DR21 to DR25 from the revised plan.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR16
     - The pump bench's charge per skew near lock is 1.48 to 1.61 times the pump current, while the
       model took the DC current. With the bench's slope the highest N = 31 bandwidth reaches 7.36
       to 8.11 MHz and the margin falls to 47.1 degrees.
     - blocking
     - The model bench measures Q(phi) with pfd, cp and the real filter around the static offset,
       with fb through the prescaler's last cell and cml2cmos as in the loop and each cycle's phase
       read at the pfd's inputs. The edge model uses the curve and the linear rows its slope. R1 went to 6.9 kOhm for the
       measured slope. The detector itself was not made linear: the later side's pulse ends early
       because its set node is still falling when the clear arrives.
     - model rows loop_bw and phase_margin at every corner and both ratios, on the measured slope;
       the project row detector_gain on the detector bench (open, 1.34 to 1.42)
   * - DR17
     - The settling comparison gave the model the charge per phase error measured in the settling
       run itself, the run and the model settled by two functions, and C3 was 0.439 pF in the model
       against 0.294 pF in the loop bench.
     - serious
     - The loop bench runs the model bench's filter, pump and detector measurements at its corner
       and builds the model from them. One function gives C3 with the vctrl load for both. The
       charge-across-step estimates are deleted.
     - settling_agreement at every corner; tests of the loop bench's model on block parameters
   * - DR18
     - cp had lost the cascodes that the specification names, and nothing recorded it.
     - serious
     - cp is cascoded on both sides, with cascoded references, the replica amplifier and the dump
       follower, and no header or footer. The charge gain error barely moved (29.5% at ss_hot),
       because the dump follower's lag and the switches' common node carry the lost charge.
     - pump_charge_gain, pump_charge_offset and pump_charge_recovery at every corner (gain and
       offset open, with their attempts), and the detector bench's mismatch (open)
   * - DR19
     - The prescaler chain miscounted at slow devices with fast passives, because cell 2's modulus
       pulse reached only 29 mV past cell 1's gate reference.
     - blocking at that crossing
     - The modulus and swallow latches get 1.3 times the load of the others. The crossings are rerun
       on the current tree.
     - crossings rows presc_ratio_n31_fast_passives and presc_ratio_n30_fast_passives, and
       runs/crossings
   * - DR20
     - A 1 degree settle band sits on both overshoots, so a 7% change of overshoot flips the
       comparison by a factor of two.
     - serious
     - One settle function for the run and the model: 0.3 degrees about each response's own static
       error before the step, from the first reference edge after it, over equal records, failing
       when the static error still drifts by 0.1 degree over 32 cycles. The zero crossing and the
       peak overshoot are printed for both.
     - settling_agreement; unit tests of the step settling on known responses
   * - DR21
     - A clock buffer would fix a drive that the runs show is not the cause of the I/Q error.
     - blocking for I/Q
     - The divider's latches are redesigned against the per-instance area error. A buffer comes only
       if the tank cannot carry the divider's input.
     - iq_phase_error and iq_phase_error_sigma at every corner, on the extracted divider in the
       signoff run of 81fcad6 (open, 3.34 degrees at ss_hot)
   * - DR22
     - Three parallel latch instances would take the total power to about 53 mW.
     - serious
     - quad_div2 is budgeted at 13 mW and the total at about 35 mW.
     - power at tt with the redesigned divider extracted, 26.39 mW (signoff sim at tt of 5d56777)
   * - DR23
     - At 105 C the cascoded stack needs 0.32 to 0.34 V against 0.30 V at each end of the window.
     - serious
     - The stacks are sized at ss_hot and 105 C from the gm/id tables, the enable moves to the
       fingers' current steering, and the cascodes run a few tens of mV in triode at the window's
       ends. The window is unchanged.
     - the detector bench's mismatch at vctrl 0.3 V and vddl - 0.3 V and the pump_charge rows at every
       corner (open)
   * - DR24
     - A 5% comparison of a committed fit passes a band map one band off.
     - serious
     - Band curves within 10 MHz at every vctrl point, gains, pump currents and the pfd reset within
       5%, and trim codes exactly.
     - model rows fit_bands, fit_gains, fit_pump, fit_pfd_reset and fit_trim_codes at every corner
   * - DR25
     - A single-pole filter on the bias lines with the time constant that the 100 fs line needs would
       not settle inside the 3 us start wait.
     - moderate
     - The filters are bypassed by MOS switches that a timer in the bias block opens 0.9 to 1.4 us
       after en.
     - bias_start rows at every corner, and lock_time

Findings in the divider's redesign and layout
---------------------------------------------

These came up while the divider was redesigned, drawn and put back into the loop. Each names the run
that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - With the larger clock pairs the divider's tank load falls as it starts to switch, so the quad
       bench's drive, scaled once from a short run, landed at 160 to 206 mV a side.
     - serious
     - The bench's tank is retuned for the new load, and two short runs set the drive by a secant
       step.
     - the quad bench's drive check in every sample (clean-clone CI run of 810d417, where 14 of 60
       samples missed it at 159.1 to 160.5 mV; aimed at 145 mV, all 60 samples of the signoff run
       of 81fcad6 land at 143.3 to 148.9 mV)
   * - D2
     - The divider's 51 um clock pairs lowered the bands by 1.5 to 2.2% and the trimmed amplitude
       to 144 mV a side at tt, under the 150 mV that the quad and presc benches drive.
     - serious
     - Smaller band-centre capacitors and a detector threshold tap of 0.38 of vdd - vbias, set
       again for the merged extraction in D6.
     - osc rows tuning_low, tuning_high, amplitude_floor and bc_reverse_margin at every corner, and
       the model's fit rows (signoff run of 81fcad6)
   * - D3
     - In the first layout two pairs of output stubs ran side by side, which put 0.15 to 0.23
       degrees of systematic I/Q error on the extracted divider.
     - moderate
     - The stubs cross the bus on Metal4, and the clock gate spines swap columns at mid-height.
     - quad_div2_iq_systematic in the divider's configuration (signoff run of 00d2996)
   * - D4
     - The redesigned divider's error scales as one over the drive, so its clock pairs' threshold
       mismatch now sets it, and the four-instance buffers added 0.64 degree rms against the
       budget's 0.2.
     - blocking for I/Q
     - Buffers of eight instances a side at twice the tail and half the load (0.49 degree rms). The
       clock pairs stay open, since more gate area loads the tank and cuts the offset only as its
       square root.
     - iq_phase_error with divider_iq_error_deg beside it in every sample (signoff run of 81fcad6, open)
   * - D5
     - Magic writes the divider's seven MOS devices as 145 fingers, and with that netlist in the
       chip's benches the osc and model benches passed their time-outs, so the osc, model and loop
       rows gave no value.
     - blocking
     - layout/quad_div2_extracted.py merges each device's parallel fingers into one instance of the
       kit's multi-finger model and keeps every capacitor, resistor and HBT of the extraction; that
       netlist is the divider's extracted view in the chip's configuration.
     - every osc, model, loop, quad and power row on the extracted divider (signoff run of 81fcad6),
       and the unit tests of the merge
   * - D6
     - The kit's model divides the outer fringe by ng, so the merged netlist loads the tank about
       33 fF a side less than the one with a device a finger. The bands rose by 2.2 to 3.1%, the
       model bench found no band for 10.5 GHz at ff_cold, and the trim left 149.1 mV at tt and 105 C.
     - blocking
     - Band-centre capacitors from 11.65 to 12.55 um, and a detector threshold tap of 0.39 of
       vdd - vbias.
     - osc rows tuning_low, tuning_high and amplitude_floor, and the model rows, at every corner
       (signoff run of 81fcad6)
   * - D7
     - The loop bench's stored operating point dated from the old divider and buffers; the top's
       operating point failed at ss_hot in the loop bench and at tt in the power bench.
     - serious
     - The seed is written again on the extracted divider, and the power bench starts from it too.
     - lock_transistors at every corner and power at tt (signoff run of 81fcad6), and the power
       bench's unit test of its deck

Findings on the tests and CI
----------------------------

These came from planting slips as patches on a copy of the tree and from a clean-clone CI run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR33
     - The unit tests compared seconds, coulombs, farads and V^2/Hz with pytest.approx and a
       relative tolerance only, whose default absolute tolerance of 1e-12 accepts almost any such
       value. A jitter figure with 2 pi written as pi passed, as did the oscillator's noise taken
       through the low-pass, the loop bench locking when either run locks, the converter delay
       dropped from the divider delay, unknown levels read as 0 in the lock state, the pump offset
       taken from the signed charge, and five changes to lo_ctrl.
     - serious
     - Every such site (25, not the 18 first counted) compares in fs, fC or fF, or as a ratio, or
       gives abs=. Each slip has a test that fails on it, and the lo_ctrl slips are caught by the
       logic bench's cases at the ports, not by reading the source.
     - tests/test_noise.py (test_flat_minus_100_dbc_gives_2251_fs_at_10_ghz,
       test_lo_spectra_shape_each_source_where_it_enters_the_loop), tests/test_loop_bench.py
       (test_one_run_out_of_lock_leaves_the_bench_unlocked), tests/test_model_bench.py
       (test_loop_bench_model_takes_the_block_parameters), tests/test_lock_state.py,
       tests/test_pump_charge.py (test_offset_row_takes_the_magnitude), and the logic
       bench's cases lock_n31, lock_n30, phase_hits_in_lock, reference_gap_in_lock and vctrl_drift
   * - DR34
     - The loop bench ends the rows, so CI took 41.1 minutes against its 30. On a clean clone of
       13feadb the power bench's operating point failed gmin and source stepping, fell back to the
       transient operating point and ran past its 12-minute time-out, so CI failed. Bench time-outs
       held about 1.5 times a quiet run.
     - serious
     - The power bench holds the pump output at the seed's level through 100 Ohm until 0.9 ns, finds
       its operating point by source stepping alone, and fails at once on a fallback. Its chip and
       logic decks run side by side. Every bench's time-out is about twice its run at its slowest
       corner. The CI time stays open.
     - power at tt on the routed logic (signoff sim of 67da8c8 and the clean-clone CI run of
       4f79d7f, 26.82 mW, the operating point by source stepping, green in 53.8 minutes), the power
       bench's unit tests of its operating-point check, and ci_time in the pending list

Findings on the detector, the pump and the loop check
-----------------------------------------------------

These came from a review of the first cascoded loop's figures. Each names the run or test that covers
it now, or says plainly that it is open.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR26
     - The bandwidth rows were met only through the detector's nonlinearity. With a straight
       detector of 1.0 the committed fits gave 2.4 MHz at ff_cold against 3.
     - serious
     - The model's rows take the worse of the least-squares slopes over 2 and 10 degrees either side
       of the offset, and the curve beyond 30 degrees runs on its own slope between 20 and 30
       degrees. The filter is sized for a linear detector at 120 uA (R1 11.5 kOhm, C1 30 pF, C2
       0.4 pF, R3 5 kOhm, 3.45 to 6.08 MHz and at least 56.7 degrees on the fits with a detector
       of 1.0). The pfd is not linear yet, so the rows read 7.35 to 8.39 MHz and 48.3 to 53.8
       degrees and stay open.
     - tests/test_model.py (test_a_local_bump_does_not_carry_the_bandwidth_row,
       test_sweep_takes_the_worse_span_in_either_order,
       test_detector_beyond_the_measured_range_runs_on_its_own_outer_slope); loop_bw and
       phase_margin rows (model bench, signoff sim of 9926247, open)
   * - DR27
     - The detector's clear starts before the later side has switched, so its gain is 1.33 to 1.42
       times the pump current over 10 degrees.
     - serious
     - Open. Three clears that wait for the switch gates were linear but 175 to 216 ps long against
       the 150 ps of pfd_reset (scratch deck at ss_hot). A pfd with ref through a copy of
       cml2cmos's output stage was built and reverted, because the other benches time ref at the
       pfd's port.
     - detector_gain (detector bench, signoff sim of 9926247, open); design failures 'Clear at the
       switch-gate rails too long' and 'Reference copy of cml2cmos's output stage inside the pfd'
   * - DR28
     - The pump_charge rows were judged against zero skew, and the static error at one vctrl.
     - serious
     - The pump_charge rows now judge the pump against the steady zero-skew charge: gain from the
       skewed cycle plus the next one, offset as the steady charge at each vctrl, recovery within 1
       fC of it. The static error at three vctrl points is not built in main.
     - tests/test_pump_charge.py (test_gain_errors_known_answer, test_tail_in_the_next_cycle_is_not_an_error,
       test_recovery_is_counted_against_the_balance, test_offset_row_takes_the_magnitude);
       pump_charge rows (signoff sim of 9926247, open); static_phase_points in the pending list
   * - DR29
     - C2 of 0.2 pF made the pump lose charge, with 600 uA/pF of step on C2.
     - serious
     - C2 is 0.4 pF at 120 uA (300 uA/pF). The pump and pump_charge benches and the model bench's
       pump and detector runs take the bias block's currents at the corner. The switches' drains
       sit on the common nodes. The gain error fell from 27.2 to 36.4% to 23.3 to 34.3%.
     - pump_charge_gain (signoff sim of 9926247, open); tests/test_pump_charge.py
       (test_bias_currents_are_printed); tests/test_model_bench.py
   * - DR30
     - The transistor loop's lock check passed a trajectory held at 10 degrees with slow drift and
       a pump at half current.
     - serious
     - The run counts as locked only with its static error within 1.5 degrees of the balance from
       the bench's own pfd and pump run, after a start 10 degrees and 1 MHz off. The ten-cycle
       run's first charge is held within 30% of the pump current times the starting error. The
       first zero crossing and the overshoot of run and model are compared after a four-cycle
       moving average.
     - tests/test_loop_bench.py (test_a_trajectory_held_at_ten_degrees_with_slow_drift_fails,
       test_a_dead_pump_fails_on_the_drift_from_the_start_offset, test_a_correct_trajectory_passes_the_verdict),
       tests/test_lock.py (test_first_charge_within_thirty_percent, half current fails),
       tests/test_settle.py (test_a_pattern_every_fourth_cycle_compares_equal_to_the_clean_response);
       lock_transistors, settling_agreement, settling_zero_crossing and settling_overshoot (loop
       bench, signoff sim of 5591f30: locked at every corner, the static error within 0.67 degree of the bench's balance, zero crossings within 10.3%, settling_agreement and settling_overshoot open)
