Quadrature LO synthesizer datasheet
===================================

The synthesizer locks a Class-C LC oscillator on npn13G2 HBTs to a 350 MHz reference with N = 30 or
31, so the oscillator runs at 10.50 or 10.85 GHz. A CML master-slave divide-by-2 gives I and Q at
5.25 or 5.425 GHz, and two CML buffers drive 100 fF per side. The oscillator, the CML blocks and the
buffers run from vdd (1.5 V), and the phase detector, pump, filter and CMOS dividers from vddl
(1.2 V), each within 5% either way, from -40 to 105 C.

Every analog block is on transistors, and lo_ctrl calibrates the band and the amplitude after reset.
An edge-by-edge model of the loop is fitted at each corner to block runs on transistors, and the
logic is closed around it. Every figure below names the run that made it. Figures marked schematic
come from the transistor netlists with estimated wire loads, since no block is drawn yet, and
figures marked model come from the fitted loop model.

Ports of the top level
----------------------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ref
     - in
     - 350 MHz reference, 1.2 V CMOS
   * - lo_ip, lo_in, lo_qp, lo_qn
     - out
     - LO outputs, CML with the high level at vdd, 0.3 V a side into 100 fF
   * - band0..band2
     - in
     - oscillator band, the frequency falls as the code rises
   * - trim0..trim4
     - in
     - tail current, 0.5 mA plus 75 uA a code
   * - p0..p3
     - in
     - program bits, N = 16 + 8 p3 + 4 p2 + 2 p1 + p0
   * - hold, cp_en, cp_code0, cp_code1, far_clr, bias_en, rst_n
     - in
     - filter hold to vmid, pump enable, pump current step (90, 120, 150, 180 uA nominal), clear of
       the phase-error flag, bias enable, divider reset
   * - clk, fb4
     - out
     - reference and feedback divided by four, for the logic
   * - amp_hi, far, vc_lo, vc_hi, ref_ok, fb_ok
     - out
     - amplitude above the base-collector limit, long pump pulse seen, vctrl below or above the
       window, reference and feedback edges present
   * - vdd, vddl, gnd
     - supply
     - 1.5 V and 1.2 V rails

Oscillator
----------

The core is a cross-coupled npn13G2 pair (Nx = 4 each) across a 700 pH differential coil with a Q of
11 at 10.7 GHz. Each base is AC-coupled to the opposite collector through cap_cmim, which gives a
coupling ratio k near 0.6, and is biased from vbias through 2 kOhm of rppd. A 1.95 pF tail capacitor
sits across the tail current source, so the pair conducts in short pulses near the voltage minimum of
its collector. A binary DAC of five bits sets the tail current from 0.5 to 2.8 mA.

Coarse tuning is a three-bit bank of cap_cmim with MOS switches, about 19 fF a step on each side.
Fine tuning uses five sections of MOS varactors on each side, AC-coupled through cap_cmim and biased
from a ladder on vvar at 0.6, 0.775, 0.95, 1.125 and 1.3 V. The end sections are the widest (6.0 um
behind 177 fF, then 4.2 um and 3.6 um in the middle), because the gain of a single section falls at
the window's ends. The tank sits at vdd through the coil's centre tap, so a varactor tied straight to
vctrl would stay in strong inversion over the whole window. Over the bands that hold the lock
frequency, the highest local gain is 1.1 to 1.7 times the lowest (model bench fits at the three
corners).

The coil is a 700 pH pi model with its substrate loss behind the oxide capacitance (13.15 fF over
351 Ohm at each end), so it draws no DC current. vbias is a fixed drop of about 0.39 V below vdd, from
the band gap through rppd, so the base-collector limit A(1 + k) < vdd - vbias and the peak VCE no
longer move with supply. The tail DAC switches each leg at its gate and gives 2.84 mA at code 31 with
the tail at 0.36 V (sizing run at tt).

.. image:: img/tuning_curves.png

Tuning curves of the eight bands over the window at tt, ss_hot and ff_cold (osc bench, schematic),
with the specified range shaded.

Changes from the CMOS Class-C original
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The design starts from the Class-C VCO of Mazzanti and Andreani ("A 1.4mW 4.90-to-5.65GHz Class-C
CMOS VCO with an Average FoM of 194.5dBc/Hz", ISSCC 2008, paper 26.2). We kept its structure and
changed what the HBT pair and the kit require.

- The coupling capacitors are kept. They let the bases sit below the collectors, so the pair can
  swing without saturating, and they set the drive of the pair through k.
- The original keeps its MOS pair out of the triode region. For the HBT pair the matching limit is
  forward bias of the base-collector junction. The peak V_BC is (vbias - vdd) + A(1 + k), so the
  amplitude is trimmed to the highest code that keeps it below zero. vbias is a fixed drop below vdd
  and the detector's threshold vthr is a tap between vdd and vbias, so the trip point follows the
  limit over supply and temperature.
- A tail capacitor that is too large makes a Class-C oscillator squeg. For the HBT pair we linearise
  the tank envelope and the tail voltage around the operating point of an exponential pair. The
  trace of that system stays negative while Ctail < 2 Ctank / (k (1 - 2 I1(x) / (x I0(x)))), where
  Ctank is the capacitance of one side and x = kA/VT. The osc bench takes x from the conduction angle
  and Ctank from the frequency at the corner. A trial with 5.4 pF squegged, and the drawn 1.95 pF
  keeps a margin of 1.49 or more.
- Bands are switched with MIM capacitors of the kit behind MOS switches rather than with the
  original's switched MOS capacitors, because cap_cmim holds its value with the tank at vdd.
- The tank sits at vdd, so the MOS varactors are AC-coupled and biased from vvar.
- Peak VCE is (vdd - vbias) + VBE + A(1 - k), about 1.39 V, near the npn13G2's open-base BVCEO of
  1.4 V (minimum). The base is kept at a low DC impedance, and the osc bench holds the peak VCE at
  1.6 V or less and shows that the base current never reverses over a cycle.

Loop
----

The pfd is a tristate detector built from charged nodes that the reset empties, so each edge sets up
or dn once, with weak keepers that make every node static. Each arm is cleared by a stack of two
nmos driven from both sides' set nodes through one light inverter each, so the reset is two gates
deep, and each pump drive takes two stages. The flag far is set when up or dn stays on for more than
about twice the reset pulse and is held until clr, which is a level: far stays low while clr is high.

The pump has no cascodes, so its sink and source keep their current from 0.3 V to vddl - 0.3 V at
the output. The current that is not steered to the output goes to a dump node of its own, which a
complementary follower (two 75 uA tails) holds at the output's voltage, so the sources' drains do
not swing when the current is steered. Half-size dummies take the output switches' channel charge.
A replica branch and a slow amplifier trim the down current against the up current. The enable opens
a header and a footer, so bias, replica loop and follower keep running while the pump is off. The
current is a two-bit step of 150 uA x (0.6 + 0.2 code), and the CP register resets to code 1. The
filter is third order in rppd and cap_cmim (R1 = 9.8 kOhm, C1 = 20 pF, C2 = 0.2 pF, R3 = 8 kOhm,
C3 = 0.1 pF drawn, with about 0.3 pF of varactor and vcmon load on vctrl), with a hold switch to
vmid.

.. list-table::
   :header-rows: 1

   * - Figure (pump bench, schematic, tree of 858a977)
     - tt
     - ss_hot
     - ff_cold
   * - up and dn on-time at zero phase, 20 samples
     - 98 to 105 ps
     - 138 to 145 ps
     - 74 to 79 ps
   * - detector gain near zero phase, times Icp
     - 1.48
     - 1.50
     - 1.61
   * - static phase error
     - +3.1 ps
     - 0.0 ps
     - +6.6 ps
   * - up/down mismatch, 20 samples
     - -8.1 to 5.2%
     - -5.8 to 5.9%
     - -10.6 to 5.9%
   * - reference spur, worst of 20 samples
     - -81.9 dBc
     - -79.4 dBc
     - -81.1 dBc

The pump_charge bench drives the pfd and the pump into the filter at a held vctrl and measures the
charge of each reference cycle. With the 0.81 kOhm delay on the dump switch the pump recovers within
two cycles of a 300 ns dn state and of the enable at every corner. At 30 degrees of skew it delivers
only 0.61 to 0.84 of the pump current times the skew (gain error 31.0, 34.2 and 38.9% at ss_hot, tt
and ff_cold against our 20%), because the source and sink nodes must follow the output through the
pulse, and 1.8 to 3.0 fC flows at zero skew against our 1 fC. Both rows stay open.

Loop dynamics
~~~~~~~~~~~~~

The model bench measures every block on transistors at the corner (all eight bands at seven vctrl
levels with the trim search, the pump over the window, the PFD, the divider delay, the filter by an
.ac run, the bias start-up) and fits the edge-by-edge model. For each ratio it sweeps every band that
can hold the lock frequency over the whole window and prints the bandwidth farthest from 5 MHz and
the least phase margin.

.. list-table::
   :header-rows: 1

   * - Figure (model bench, model fitted to schematic runs, CI run of this tree)
     - tt
     - ss_hot
     - ff_cold
   * - bandwidth swept at N = 30 (least to highest)
     - 3.80 to 5.28 MHz
     - 4.49 to 5.21 MHz
     - 3.50 to 5.90 MHz
   * - bandwidth swept at N = 31
     - 3.91 to 5.58 MHz
     - 4.61 to 5.45 MHz
     - 3.50 to 6.25 MHz
   * - least phase margin, N = 30 and 31
     - 60.2 and 59.6 degrees
     - 59.4 and 58.7 degrees
     - 59.1 and 58.5 degrees
   * - jitter at the LO, 10 kHz to 100 MHz, worse ratio
     - 0.80 ps
     - 0.83 ps
     - 0.68 ps
   * - lock time from reset, logic closed around the model
     - 16.95 us
     - 17.68 us
     - 16.95 us

The bandwidth and margin rows hold at every corner and both ratios, and the jitter meets the 1.1 ps
stretch. The lock time includes the 3 us start wait for the bias, the trim, the band search, the
acquisition and the 128-clock lock count.

The jitter is an estimate from the oscillator's impulse sensitivity (20 charge kicks in one transient
at 200 points a cycle), .noise at the cycle's bias points and .noise of the pump, the dividers and
the bias, shaped by the fitted loop. ngspice's devices are silent in a transient, so no figure here is
random jitter from a noiseless run. The bias noise reaches the oscillator through the tail mirror and
the varactor taps, and the vco mirror and the vbias sinks take a quiet line behind a 40 kOhm and 6 pF
low-pass for it.

.. image:: img/phase_noise.png

Phase noise at the LO output by source at tt and N = 31 (model, estimate from simulated
sensitivities).

Loop on transistors
~~~~~~~~~~~~~~~~~~~

The loop bench closes the loop on transistors at N = 31. A whole transistor run to settled lock
costs several hours, so two runs stand in for it. The settling run keeps the loop path on transistors
(pfd, cp, lpf, vcmon, bias, div4, edgemon, cml2cmos) with the oscillator and the dividers as twins
fitted in the same bench run, and takes hold, cp_en and far_clr from lo_ctrl through d_cosim. The
ten-cycle run has every block on transistors, starts in lock, and is judged against the model's
prediction from the oscillator's own frequency measured in its warm-up.

In the CI run of 0241211 the loop locks on transistors at every corner.

.. list-table::
   :header-rows: 1

   * - Figure (loop bench, schematic, CI run of 0241211)
     - tt
     - ss_hot
     - ff_cold
   * - band and lock vctrl of the fit
     - 3, 0.640 V
     - 1, 0.610 V
     - 5, 0.588 V
   * - oscillator gain at lock
     - 840 MHz/V
     - 816 MHz/V
     - 870 MHz/V
   * - first cycle's charge over Icp times the error
     - 1.17
     - 1.24
     - 1.23
   * - static phase error in the settling run
     - -2.90 deg
     - -4.63 deg
     - -1.44 deg

.. image:: img/lock_transient.png

The lock transient above is the settling run at tt from ``make lock-typical`` on 32748a5 (schematic,
loop path on transistors, oscillator and dividers fitted), the same figures as the CI run.

The whole top's operating point starts from a stored solution of the top through .nodeset, because
a pair of npn13G2 on a shared emitter node takes NaN in its self-heating node on the first Newton
step unless that node starts near its solution. The stored seed is written by
``benches/loop.py --write-seed`` and must be written again whenever a block of the top changes.

The settling run takes a 10 degree reference step 0.8 us after lo_ctrl enables the pump and runs
1.45 us in all. The run and the model are judged by one function (``step_settling`` in
measure/settle.py), which takes the phase error at each reference edge:

- The static error is the mean over the 32 edges before the step, each response its own.
- Time counts from the first reference edge after the step.
- Settling ends where the error comes back for good within 0.3 degrees of the static error.
- Both records are cut to the same 200 reference cycles (0.57 us) after the step. If the error
  drifts by 0.1 degree or more over the 32 cycles before the step or the last 32 of the record, no
  settle time is given and the bench fails.
- The first crossing of the static error (in reference cycles) and the peak overshoot beyond it are
  printed for both, and settle_error_pct is the model's settle time against the run's, in percent of
  the run's.

A 1 degree band sat on both overshoots (about 1 degree each), so each response settled at the end of
its fall or at the end of its tail by chance. The 0.3 degree band lies in the smooth tail of both.
In the fitted models the record needs 155 to 175 cycles at the three corners before the last 32
drift by under 0.1 degree, so 200 are kept. The step comes late because the run's own acquisition
from 10 degrees is slower than the model's at ff_cold.

.. list-table::
   :header-rows: 1

   * - Figure (loop bench, schematic, runs of ca45a4f)
     - tt
     - ss_hot
     - ff_cold
   * - static error before the step, run
     - -2.739 deg
     - -4.522 deg
     - -1.022 deg
   * - static error before the step, model
     - 0.000 deg
     - 0.000 deg
     - 0.000 deg
   * - settle time after the 10 degree step, run
     - 0.2007 us
     - 0.2303 us
     - 0.4038 us
   * - settle time after the 10 degree step, model
     - 0.3542 us
     - 0.3820 us
     - 0.3129 us
   * - first crossing of the static error, run
     - cycle 15.16
     - cycle 15.34
     - cycle 13.25
   * - first crossing of the static error, model
     - cycle 20.16
     - cycle 20.47
     - cycle 18.62
   * - peak overshoot, run
     - 1.271 deg
     - 1.445 deg
     - 1.187 deg
   * - peak overshoot, model
     - 1.151 deg
     - 1.025 deg
     - 1.307 deg
   * - drift over the last 32 of 200 cycles, run
     - 0.033 deg
     - 0.065 deg
     - -0.051 deg
   * - drift over the last 32 of 200 cycles, model
     - 0.060 deg
     - 0.067 deg
     - 0.040 deg
   * - settle_error_pct
     - 76.5%
     - 65.8%
     - 22.5%
   * - the model's pump, charge per phase error across the step
     - 128.8 uA
     - 118.7 uA
     - 145.8 uA

The loop locks before and after the step at every corner, and the ten-cycle run passes at every
corner (first cycle's charge 1.17, 1.24 and 1.23 times Icp times the error at tt, ss_hot
and ff_cold). The settle times do not agree. settle_error_pct is 76.5%, 65.8% and 22.5% against the
20% limit. The run comes back from its overshoot in a few tens of cycles, while the model's
overshoot decays with the filter's slow zero. The detector is not linear near lock. A straight line
through each cycle's net charge against its phase error in the settling runs gives 31 to 55 uA from
5 to 10 degrees and 149 to 320 uA over the overshoot (-1.3 to -0.3 degree), while the model takes one
linear pump, the charge per phase error across the step in the same run. So the model's pump is
still taken from the run that it judges, and it cannot give the run's tail. The row needs a model
that takes the detector's charge against phase from the pump bench at the corner.

The settling run is 1.45 us, still shorter than the lock count of 512 reference cycles, so lo_ctrl's
lock output is not reached in it.

Logic
-----

lo_ctrl runs on the 87.5 MHz clock from div4 of the reference. After reset it waits 3 us for the bias
(the bias start-up bench settles every output within 2.5 us), trims the tail current by a binary
search on amp_hi, searches the band by counting fb4 in windows of 128, 128, 256 and 256 clocks with a
ten-bit counter in the feedback domain, walks the trim to the highest code with amp_hi low on the band
found, closes the loop, and sets lock after 128 clocks with far clear and vctrl inside the window. In
lock it keeps tracking the trim down while amp_hi is high. A window with far set in most clocks, or
vctrl outside the window, clears lock and sets lol, and with auto_relock the band steps toward the
window's centre or the search starts over. ref_ok low clears lock without a clock and parks vctrl at
vmid.

.. list-table::
   :header-rows: 1

   * - Register
     - Bits
     - Content
   * - 0 CTRL
     - 0 start (clears itself), 1 auto_relock, 2 cal_en, 3 n_sel
     - reset value 1110: N = 31, calibration and relock on
   * - 1 BAND
     - 2..0
     - manual band while cal_en = 0, else the band found
   * - 2 TRIM
     - 4..0
     - manual trim while cal_en = 0, else the code found
   * - 3 CP
     - 1..0
     - pump current step, reset value 1
   * - 4 STATUS
     - 0 lock, 1 lol, 2 cal_done, 3 cal_fail, 4 ref_ok, 5 fb_ok, 7..6 reason, 11..8 state
     - read only; reason 0 band, 1 feedback, 2 trim, 3 acquire
   * - 5 ERROR
     - 7..0
     - signed count error of the chosen band over 256 clocks, read only

The SPI slave takes 16-bit frames in mode 0, MSB first: bit 15 is 1 for a read, bits 14 to 12 the
address and bits 11 to 0 the data. A read returns its data in the same frame. Only a whole frame
writes, at the rise of chip select, and a write to a read-only or unknown address changes nothing.
The interface is sampled by the control clock, so frames sent while the reference is missing are lost.

The logic bench closes lo_ctrl around the model at the three corners' fits and runs 17 cases (lock
at both ratios, a target on a band boundary, a band one count above the target, a failed acquisition,
no band holding the target, a dead oscillator, vctrl drifting out of the window, reference gaps in
lock and inside a count window, a stopped feedback, cooling from 105 to -40 C, trim tracking, phase
hits in lock, N written in lock, every register over SPI and bad SPI frames). In the CI run of this tree every case
passed at the three fits (51 case runs), and the reset test in Icarus found no unknown output during
or after reset, with the clock running and stopped.

Quadrature outputs
------------------

The divider is a master-slave CML latch pair with one npn13G2 level over MOS clock pairs of
34/0.13 um, clocked from the tank through 1 pF onto a 0.9 V bias. Each latch device is a single
instance, because the kit draws an area error for every npn13G2 instance whatever its Nx, and that
error also scales the capacitance on the latch outputs that sets their delay. The quad bench drives
the divider through a real coil at 150 mV a side, the least amplitude that the trim leaves at any
corner, with bias from the bias block. The divider and the first prescaler cell still divide down to
about 70 mV a side (one-off sweep at the three corners, schematic).

I/Q mismatch study
~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Corner (quad bench, schematic, 20 samples, CI run of this tree)
     - Worst I/Q error
     - Samples above 2 and 1 degree
     - Duty cycle
   * - tt
     - 2.69 degrees
     - 4 and 11 of 20
     - 49.59 to 50.36%
   * - ss_hot
     - 3.12 degrees
     - 4 and 12 of 20
     - 49.36 to 50.63%
   * - ff_cold
     - 2.30 degrees
     - 2 and 8 of 20
     - 49.71 to 50.23%

Without mismatch the error is 0.04 to 0.05 degrees. On the worst sample at ss_hot the error stays at
3.5 degrees at 250 mV of drive and falls to 0.8 degrees with the latch devices' mismatch turned off,
so the latches' 10% area error sets it. More instances a latch device and other load resistors did
not bring it down (design failures), and the 2 degree row is open. A capacitance of 2 fF between ip
and in moves the phase by 0.9 degrees, so the drawn divider must keep its I and Q wiring symmetric.

Power
-----

The whole chip on transistors near lock at N = 31 draws 19.47 mW at tt (power bench, schematic, CI
run of this tree): 17.94 mW from vdd, 1.02 mW from vddl for the analog blocks, and 0.50 mW for lo_ctrl
as its Yosys gate netlist on the kit's standard-cell transistor netlists. The buffers drive 100 fF
per side. The logic runs in a deck of its own at the same corner, with every node started in its
lock state, because in one deck with the chip it would cost about 0.37 s a point at the oscillator's
time step.

Crossings
---------

The block benches ran once at the crossings of the specification's ranges (make crossings, results
under runs/crossings, blocks before the five-section varactors): slow process at -40 C, fast process
at 105 C and the low supplies, and slow devices against fast passives and the reverse. The bias
start-up and vcmon benches hold every row there. These are open: the core's base current reverses
(-0.5 uA) at fast devices with slow passives and -40 C, edgemon's ok falls while edges arrive at slow
process and -40 C, the prescaler chain miscounts at slow devices with fast passives, and the quad
bench's drive check fails at fast devices with slow passives.

Open items
----------

The rows that are not met and the parts that are not built yet are listed in the project's pending
list, which CI prints. The main ones for a user are these.

- lock on transistors with the magnitude checks of the lock decision, and the settling agreement
  with the model, both held back by the pump's charge error;
- the I/Q phase error at the least tank amplitude;
- the PFD reset pulse at ss_hot (184 to 199 ps against 150 ps) and the pump's up/down mismatch;
- the drawn and extracted quad_div2 and the logic's OpenROAD flow;
- the failures at the crossings above.
