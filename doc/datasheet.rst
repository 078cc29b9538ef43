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
come from the transistor netlists with estimated wire loads, and quad_div2, the one block that is
drawn, is simulated from its extracted layout in every bench of the chip. Figures marked model come
from the fitted loop model.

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

Tuning curves of the eight bands over the window at tt, ss_hot and ff_cold (osc bench, schematic blocks
with the extracted divider, signoff run of 81fcad6), with the specified range shaded.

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

Trim tracking while cooling
~~~~~~~~~~~~~~~~~~~~~~~~~~~

In lock, lo_ctrl lowers the trim by one code every 32 clock cycles while amp_hi is set, and never
raises it, because a cooling core sees a larger base-collector swing. The osc_tracking bench runs
this on transistors in band 4, where lo_ctrl searches the trim. It searches the trim at 105 C with
vctrl at vddl/2, as the logic does, and then cools the core to -40 C in ten steps of 14.5 C. ngspice
keeps one temperature through a transient, so each step is a run of its own at its temperature that
starts from the code that the previous step held, and each step lowers the code while amp_hi reads
high. The base-collector margin and the amplitude are read at the held code at the window's ends and
middle, with the definitions of the osc bench's rows.

.. list-table::
   :header-rows: 1

   * - Figure (osc_tracking bench, schematic, signoff sim at each corner of 1ccab62)
     - tt
     - ss_hot
     - ff_cold
   * - trim code held at 105 C and at -40 C
     - 10 and 9
     - 15 and 13
     - 7 and 6
   * - least base-collector margin over the sweep (at least 0 mV)
     - 48.8 mV at 90.5 C
     - 51.9 mV at 76 C
     - 35.6 mV at 90.5 C
   * - least amplitude a side over the sweep (at least 150 mV)
     - 181.7 mV at 76 C
     - 185.7 mV at -11 C
     - 180.6 mV at 76 C

The least margin comes at the last step before the code drops, and the least amplitude at the first
step after it. At ff_cold, step 0 and step 10 give the same codes and figures as band 4 of the osc
bench at 105 C and -40 C (signoff sim of 13feadb, whose osc deck is unchanged), so the temperature
that the deck sets acts as the one that signoff sets.

Every amp_hi decision here and in the osc bench is read at the end of a 1.8 ns run, while the logic
waits 366 ns, and amp_hi has not always settled by then (scratch runs of the same deck at ss_hot,
schematic). In band 4 at 105 C the peak detector's comparator flips only at 1.94 and 2.46 ns at codes
15 and 14, so the logic would hold code 13 where the table gives 15. In band 0 at -40 C the start-up
overshoot sets amp_hi at code 9 for the first nanoseconds, so the logic would hold at least 9 where
the osc bench holds 8. At a fixed code the amplitude also falls by another 9 to 18 mV over the
366 ns as the tail mirror and vbias settle, and the margin rises with it. After the full dwell,
code 13 in band 4 leaves 169.2 mV a side at 105 C and 176.1 mV at -40 C in the middle of the window,
and the amplitude_floor row's worst point (band 0, code 8, vctrl 0.3 V, -40 C) falls from 163.1 to
150.0 mV. Code 9, which the logic would hold there, leaves 165.5 mV.

Loop
----

The pfd is a tristate detector built from charged nodes that the reset empties, so each edge sets up
or dn once, with weak keepers that make every node static. Each arm is cleared by a stack of two
nmos driven from both sides' set nodes through one light inverter each, so the reset is two gates
deep, and each pump drive takes two stages. The flag far is set when up or dn stays on for more than
about twice the reset pulse and is held until clr, which is a level: far stays low while clr is high.

fb reaches the pfd from cml2cmos with a 20 to 80% edge of 57 ps (ff_cold) to 103 ps (ss_hot), while
ref has a sharp one. Each input therefore goes through two inverters whose first has a strong nmos
and trips at 0.45 to 0.50 V, early on a slow rising edge. The ref side's second inverter has a weaker
pmos (3.4 um against 5 um), which holds up back by the part of the slow edge's delay that the
buffers leave, about 20 ps at ss_hot.

The pump is cascoded. Each side has its current fingers (14.4 um pmos and 7 um nmos, 0.5 um long,
gm/id near 17 at ss_hot), a cascode that holds the fingers' common drain, and two switches that
steer the current to the output or to a dump node. A complementary follower (two 75 uA tails) holds
the dump node at the output's voltage, and half-size dummies take the output switches' channel
charge. Both references are cascoded like the fingers, so the copy holds at the fingers' drain
voltage. A replica branch, a third of each side with its switches always on, meets a slow amplifier
that trims the down current against the up current at the output's voltage. The current is a two-bit
step of 150 uA x (0.6 + 0.2 code), and the CP register resets to code 1.

Finger, cascode and switch need about 0.3 V at ss_hot and 105 C, which is all there is between the
window's top and vddl and between ground and the window's bottom. The pump therefore has no header
or footer. en hands the fingers' current from the output cascodes to a pair of idle cascodes into
the dump node, and each cascode gate has a diode of its own whose current en switches. The fingers
stay in saturation while the pump is off, and bias, replica loop and follower keep running. At the
window's ends the cascodes run a few tens of mV in triode, where the replica holds the match.

The filter is third order in rppd and cap_cmim (R1 = 11.5 kOhm, C1 = 30 pF, C2 = 0.4 pF,
R3 = 5 kOhm, C3 = 0.1 pF drawn, with about 0.33 pF of varactor and vcmon load on vctrl), with a hold
switch to vmid. C1 is a 141 um square of cap_cmim, about 0.02 mm2. R1, C1, C2 and R3 were chosen
together at today's pump current (cp_code 1, 120 uA) by sizing/lpf.py from the model's sweep on the
fits with a straight detector of 1.0 times the pump current, the linear detector that the
architecture asks of the pfd. That sweep gives 3.45 to 6.08 MHz and at least 56.7 degrees over corners, ratios,
bands and the window (54.7 degrees with a detector of 1.1). The pump's step on C2 is 300 uA/pF, half
of the 0.2 pF filter's, so that vctrl moves less in one pulse and the pump keeps its charge.

Until aff31d5 one pump bench made the held runs below and the spur's lock run in every mismatch
sample. The held runs are now the detector bench, which runs at the three corners alone and gives
pfd_reset, the balance, the detector gain, the static phase error, the currents, the mismatch and far's
threshold as the tables below name them. The pump bench makes only the spur, over the samples, in one
run at the oscillator's lock voltage: after 8 warm-up cycles it reads the converter's delay, sweeps fb
through the balance one cycle a skew from -60 to +60 ps at the pfd, and then holds fb at the balance
for ten cycles with the filter free; the ripple of the last three gives the spur. That run took 27 s
at tt where the former bench took 79 s (signoff sim, schematic, one run alone). It read -81.0, -82.0
and -81.5 dBc at tt, ss_hot and ff_cold, with the balance at the lock voltage at +3.3, -8.1 and
+13.3 ps (signoff sim of the deck of aff31d5, schematic, nominal). Over the 20 samples at each corner
the spur spans -91.1 to -76.4 dBc, worst at ff_cold (CI run of a227bd6).

.. list-table::
   :header-rows: 1

   * - Figure (pump bench, schematic, nominal, 7140b10: pfd of 823bb59, cascoded pump of cb3dce9)
     - tt
     - ss_hot
     - ff_cold
   * - up and dn on-time at zero skew (pfd_reset)
     - 102.2 ps
     - 139.9 ps
     - 78.7 ps
   * - static phase error
     - +0.45 deg
     - -1.06 deg
     - +1.23 deg
   * - detector gain, 10 degrees either side of the balance, times Icp
     - 1.36
     - 1.42
     - 1.34
   * - up/down mismatch, worst of vctrl 0.3 V, vddl/2 and vddl - 0.3 V
     - -3.4%
     - +2.6%
     - -3.4%
   * - reference spur
     - -82.6 dBc
     - -82.9 dBc
     - -80.2 dBc

With the pump of a35275a, which has no cascodes, the same pfd read -1.32, +0.20 and +1.40 degrees
and a detector gain of 1.45, 1.38 and 1.35 at ss_hot, tt and ff_cold (823bb59).

Over 20 mismatch samples at ss_hot (823bb59, pump without cascodes) the static phase error spans
-0.11 to -2.26 degrees, the detector gain 1.39 to 1.48, pfd_reset 134.7 to 144.4 ps, the mismatch
-5.4 to +6.4% and the spur -85.4 to -77.8 dBc. The samples were not run at tt and ff_cold, nor with the cascoded pump.

The detector bench, as the pump bench before it, feeds fb through cml2cmos from a CML stage like the
prescaler's last cell, so the pfd sees the loop's fb edge (its 20 to 80% time is within 1 ps of the prescaler chain's at each corner). The
static phase error comes from a lock run with the filter free at the oscillator's lock voltage, as the
skew less the charge that the pump still delivers each cycle over the detector's slope. On the pfd
before the input buffers the bench read -4.12 degrees at ss_hot, where the transistor loop held
-4.63 degrees. The static phase error stays over our 1 degree at ss_hot and ff_cold, and the
detector gain over our 0.9 to 1.1 at every corner. The later side's pulse ends early while its set
node is still falling, so the switch-gate widths rise about 1.2 times as fast as the skew near the
balance. The cascoded pump moves the gain by only 0.01 to 0.03, so the detector sets it. Both rows
stay open.

.. list-table::
   :header-rows: 1

   * - Figure (pump bench, schematic, 01aa812, nominal)
     - tt
     - ss_hot
     - ff_cold
   * - up and dn on-time at zero phase
     - 93 and 95 ps
     - 125 and 136 ps
     - 71 and 68 ps
   * - detector gain near zero phase, times Icp
     - 1.47
     - 1.42
     - 1.61
   * - static phase error
     - +4.0 ps
     - +0.1 ps
     - +8.0 ps
   * - up/down mismatch at 0.3 V, vddl/2 and vddl - 0.3 V
     - -0.1, -2.3 and -2.8%
     - 1.8, -0.7 and -2.5%
     - 0.5, -1.8 and -4.8%
   * - leakage at vctrl
     - -0.08 nA
     - 0.97 nA
     - -0.23 nA
   * - reference spur
     - -83.5 dBc
     - -83.9 dBc
     - -82.6 dBc

Over 20 mismatch samples at ss_hot (pump bench, schematic, affaf64, which differs from 01aa812 only
in the enable's diode feeds and the 2 pF on the shared cascode lines) the mismatch spreads from
-9.2 to +7.0% (sigma 2.1 to 2.6% at each vctrl), the detector gain from 1.09 to 1.45 and the spur
from -84.0 to -79.6 dBc. The mismatch stays above our 2% target.

The pump_charge bench drives the pfd and the pump into the filter at a held vctrl and measures the
charge of each reference cycle. fb comes through the prescaler's last cell and cml2cmos as a steady
clock, as in lock, and the schedule's skews are taken on ref, so that cml2cmos's delay holds in every
cycle. The pump and cml2cmos run on the bias block's currents at the corner. The bench takes them from
an operating point of the bias block loaded by an idle pump and an idle cml2cmos, because the whole
deck with the bias block in it finds no operating point at ss_hot.

The rows judge the pump against its balance. The steady zero-skew charge at each vctrl is the mean of
the four zero-skew cycles that follow three zero-skew cycles after the last skew, and the offset row
takes its largest size. The gain error is that of the skewed cycle plus the next one, less twice the
steady charge, against the pump current times the skew, so a cycle's tail that reaches the filter in
the next cycle counts as charge. Recovery counts the cycles until the charge stays within 1 fC of the
steady charge at vddl/2.

.. list-table::
   :header-rows: 1

   * - Figure (pump_charge bench, schematic, signoff sim of 9098448)
     - tt
     - ss_hot
     - ff_cold
     - Target
   * - charge gain error, worst of 10 and 30 degrees
     - 30.4%
     - 26.9%
     - 32.2%
     - 20%
   * - steady zero-skew charge at 0.3 V, vddl/2 and vddl - 0.3 V
     - -2.20, -0.96 and +0.54 fC
     - -0.50, +0.66 and +0.20 fC
     - -4.46, -1.07 and +0.57 fC
     - 1 fC
   * - recovery after 300 ns of dn and after en
     - 3 cycles
     - 2 cycles
     - 1 cycle
     - 2 cycles
   * - bias current into the pump
     - 51.0 uA
     - 44.5 uA
     - 59.4 uA
     -
   * - pump current at code 1, up and down at vddl/2
     - 119.8 and 121.8 uA
     - 105.2 and 107.2 uA
     - 138.4 and 141.2 uA
     -
   * - power from vddl
     - 546 uW
     - 423 uW
     - 718 uW
     -

The steady charge follows the detector's static offset and moves across the window, so the offset
row moves with static_phase_error and with the pump's mismatch at the window's bottom. With the
filter that the model's sweep proposes (R1 10.7 kOhm, C1 30 pF, C2 0.4 pF, a scratch copy of the
filter on 9098448) the gain error reads 23.3% at ss_hot, against 26.9% with 0.2 pF.

The gain error has two parts. At 10 degrees the pfd's switch-gate widths differ by 19 to 24 ps more
than the skew, which the detector_gain row also shows, so the pump delivers up to 17% more than Icp
times the skew. At 30 degrees the pump delivers 0.68 to 0.89 of Icp times the widths' difference,
least on the down side at the window's ends (ss_hot, scratch filter). When a pulse ends, the common
nodes swing by 0.13 to 0.15 V for about 40 ps before the dump switches take the current, the sink
cascode's gate follows by up to 70 mV, and during a long pulse the dump node drifts by 30 to 45 mV,
because the follower cannot take the whole current of the other side (schematic, tt, a copy of the
bench on 9098448 that saves the pump's inner nodes). The charge that refills the nodes comes partly
from the output. Each switch now has its drain on the
common node, which took the gain error at ss_hot from 27.1 to 26.9%. The gain row stays open, and the
design failures list what was tried.

Loop dynamics
~~~~~~~~~~~~~

The model bench measures every block on transistors at the corner (all eight bands at seven vctrl
levels with the trim search, the pump over the window, the detector's charge against phase error, the
divider delay, the filter by an .ac run, the bias start-up) and fits the edge-by-edge model. For each
ratio it sweeps every band that can hold the lock frequency over the whole window and prints the
bandwidth farthest from 5 MHz and the least phase margin.

The pump's gain in the loop is the net charge a reference cycle against the phase error, Q(phi), and
not the pump current. The bench drives ref from a clock source through 100 Ohm and fb through a CML
stage like the prescaler's last cell and cml2cmos, as the pump and detector benches do, so that the pfd sees the
loop's slow fb edge, with the pump into the filter itself at vctrl = vddl/2 and the oscillator's and
vcmon's load on vctrl. After 8 warm-up cycles for cml2cmos's input coupling it reads the charge into
the filter in the last of three cycles at each error, against the phase measured at the pfd's inputs
in that cycle. A first run finds the static offset, where that charge crosses zero, and a second run
measures 0.25 to 30 degrees either side of it.
The edge model interpolates the curve, and beyond 30 degrees it goes on at the curve's own
least-squares slope between 20 and 30 degrees. The bandwidth and margin rows take the curve's
least-squares slope over 2 degrees and over 10 degrees either side of the offset, scaled over the
window by the pump current, and print the worse of the two, so that a local bump near the offset
cannot carry them. The jitter takes the 2 degree slope.

C3 is the filter's own capacitance on vctrl with the oscillator's and vcmon's load at rest, the
largest over the window, from one function that the loop bench also calls.

.. list-table::
   :header-rows: 1

   * - Figure (model bench, model fitted to schematic runs, make refit of 5189ead)
     - tt
     - ss_hot
     - ff_cold
   * - pump current (up, vddl/2)
     - 122.7 uA
     - 108.5 uA
     - 136.9 uA
   * - static offset of Q(phi)
     - 0.59 deg
     - -0.75 deg
     - 1.36 deg
   * - slope of Q(phi) over 2 and 10 degrees either side of the offset, over the pump current
     - 1.53 and 1.14
     - 1.47 and 1.18
     - 1.40 and 1.16
   * - Q(phi) at 30 degrees from the offset over the pump current times the error, late and early
     - 0.86, 0.84
     - 0.89, 0.85
     - 0.87, 0.83
   * - C3 with the vctrl load
     - 0.446 pF
     - 0.442 pF
     - 0.456 pF
   * - bandwidth swept at N = 30, both slopes (least to highest)
     - 4.49 to 7.80 MHz
     - 5.45 to 7.36 MHz
     - 3.93 to 7.75 MHz
   * - bandwidth swept at N = 31, both slopes
     - 4.62 to 8.30 MHz
     - 5.56 to 7.70 MHz
     - 3.96 to 8.13 MHz
   * - least phase margin, N = 30 and 31
     - 51.4 and 49.7 degrees
     - 49.6 and 48.2 degrees
     - 54.5 and 53.4 degrees
   * - jitter at the LO, 10 kHz to 100 MHz, worse ratio
     - 0.46 ps
     - 0.56 ps
     - 0.43 ps
   * - lock time from reset, logic closed around the model
     - 16.95 us
     - 17.73 us
     - 16.95 us

The filter is sized for a linear detector. With the present pfd the highest bandwidths come from
its 2 degree slope and lie over 7 MHz, and the margin at ss_hot falls under 50 degrees, so the
bandwidth and margin rows stay open until the pfd is linear. At the 10 degree slope alone every
corner reads 3.93 to 6.89 MHz and at least 53.3 degrees. The lock time includes the 3 us start wait
for the bias, the trim, the band search, the acquisition and the 128-clock lock count.

The jitter is an estimate from the oscillator's impulse sensitivity (20 charge kicks in one transient
at 200 points a cycle), .noise at the cycle's bias points and .noise of the pump, the dividers and
the bias, shaped by the fitted loop. ngspice's devices are silent in a transient, so no figure here is
random jitter from a noiseless run. The bias noise reaches the oscillator through the tail mirror,
vbias and the varactor taps, and the filters that hold it down are described under Bias.

.. list-table::
   :header-rows: 1

   * - Jitter by source, fs rms (model bench, estimate, worse ratio, CI run of 63c9788)
     - Budget
     - tt
     - ss_hot
     - ff_cold
   * - reference at -145 dBc/Hz
     - 100
     - 125.7
     - 117.8
     - 122.6
   * - pfd and pump
     - 300
     - 230.4
     - 325.4
     - 190.6
   * - filter resistors
     - 150
     - 106.3
     - 133.4
     - 95.1
   * - oscillator
     - 400
     - 216.4
     - 205.8
     - 261.0
   * - prescaler, cml2cmos and div4
     - 100
     - 241.8
     - 277.7
     - 200.3
   * - quadrature divider and buffer
     - 100
     - 32.5
     - 43.7
     - 26.7
   * - bias
     - 100
     - 57.8
     - 58.7
     - 59.9

The feedback chain, the pump at ss_hot and the reference stay over their lines. The reference's line
is 100 fs while the estimate gives 118 to 126 fs with the loop's bandwidth. The bias meets its line
behind the filtered bias lines (see Bias).

.. image:: img/phase_noise.png

Phase noise at the LO output by source at tt and N = 31 (model, estimate from simulated
sensitivities).

Committed fits
~~~~~~~~~~~~~~

The logic bench and sizing/lpf.py read the model's parameters from model/fitted/CORNER.json.
``make refit`` writes them from the model bench at the three corners (MODEL_WRITE=model/fitted), and
each file names its command in generated_by and its tree in notes.commit. The model bench compares
its fresh fit with the committed file at its corner in five project rows, so a fit left stale by a
change to the blocks fails CI:

.. list-table::
   :header-rows: 1

   * - Row (model bench)
     - Figure
     - Limit
   * - fit_bands
     - largest difference of a band curve at any vctrl point of the fit
     - 10 MHz
   * - fit_gains
     - largest difference of a band's mean gain or of the detector's gain
     - 5%
   * - fit_pump
     - largest difference of the up or down current over the window
     - 5%
   * - fit_pfd_reset
     - difference of the pfd's both-on time
     - 5%
   * - fit_trim_codes
     - bands whose trim code or its slope differ
     - 0

Against the files written before the new pfd and pump, the refit read a detector gain 39 to 41% off,
the reset 28 to 30% off and the pump currents 5.6 to 8.7% off, with the band curves and trim codes
unchanged. The second pass of make refit reads zero on every row at every corner.

Loop on transistors
~~~~~~~~~~~~~~~~~~~

The loop bench closes the loop on transistors at N = 31. A whole transistor run to settled lock
costs several hours (below), so two runs stand in for it. The settling run keeps the loop path on
transistors (pfd, cp, lpf, vcmon, bias, div4, edgemon, cml2cmos) with the oscillator and the dividers
as twins fitted in the same bench run, and takes hold, cp_en and far_clr from lo_ctrl through
d_cosim, started in manual mode with the band preset. The
ten-cycle run has every block on transistors, starts in lock, and is judged against the model's
prediction from the oscillator's own frequency measured in its warm-up.

The bench counts the loop as locked only when every run passes these checks:

- The ten-cycle run holds 31 oscillator cycles a reference cycle, follows the model's prediction, and
  its first cycle's net charge lies within 30% of Icp times the starting time error. A pump at half
  current fails here.
- The settling run holds its error within 1 degree of its mean, with a drift under 0.5 degree over
  32 cycles, before and after the step.
- Its static error before the step lies within 1.5 degrees of the balance that the bench measures
  itself, and its first error after cp_en lies on the commanded side of that balance by at least half
  the commanded 10 degrees. A loop that never pulled in from its start fails here.

The balance is the skew at which the net charge a reference cycle into the filter crosses zero, from
one run of pfd, cp and lpf on transistors at the fit's lock voltage with fb through cml2cmos (the
model bench's locating deck, 0 to 8 degrees either way). It runs beside the divider and ten-cycle
runs, so the bench's wall time hardly grows. The twin starts 1 MHz slow (vctrl 1/Kvco below its lock
voltage), so that a dead pump lets the error run away by 0.033 degree a cycle, over 1 degree in 32
cycles, where a twin started on frequency sat at its start error.

.. list-table::
   :header-rows: 1

   * - Figure (loop bench, schematic, extracted divider, signoff run of 81fcad6)
     - tt
     - ss_hot
     - ff_cold
   * - locked (ten transistor cycles and the settling run)
     - yes
     - yes
     - yes
   * - band and lock vctrl of the fit
     - 3, 0.684 V
     - 1, 0.655 V
     - 5, 0.636 V
   * - oscillator gain at lock
     - 837 MHz/V
     - 800 MHz/V
     - 884 MHz/V
   * - C3 with the vctrl load, the same in the model
     - 0.446 pF
     - 0.442 pF
     - 0.456 pF
   * - first cycle's charge over Icp times the error
     - 0.92
     - 0.94
     - 0.96
   * - static phase error in the settling run
     - -0.20 deg
     - -1.47 deg
     - +0.88 deg

The loop locks on transistors at every corner in these runs, with the cascoded pump, the buffered
pfd, the filtered bias and the extracted divider.

.. image:: img/lock_transient.png

The lock transient above is the settling run at tt from ``make lock-typical`` on 32748a5 (schematic,
loop path on transistors, oscillator and dividers fitted). Its settle time, static error, zero
crossing and overshoot at tt are those of the CI runs of 589f17d and 63c9788.

The whole top's operating point starts from a stored solution of the top through .nodeset, because
a pair of npn13G2 on a shared emitter node takes NaN in its self-heating node on the first Newton
step unless that node starts near its solution. The stored seed is written by
``benches/loop.py --write-seed`` and must be written again whenever a block of the top changes.

The settling run takes a 10 degree reference step after lo_ctrl enables the pump and runs at least
2.24 us from then, so that lo_ctrl's lock output is reached (below). The acquisition before the step
and the record after it take the same number of cycles, sized from the model's own response to the
step at the corner. The run and the model are
judged by one function (``step_settling`` in measure/settle.py), which takes the phase error at each
reference edge:

- The static error is the mean over the 32 edges before the step, each response its own.
- Time counts from the first reference edge after the step.
- Settling ends where the error comes back for good within 0.3 degrees of the static error.
- Both records are cut to the same number of reference cycles after the step. If the error drifts by
  0.1 degree or more over the 32 cycles before the step or the last 32 of the record, no settle time
  is given and the bench fails.
- The first crossing of the static error (in reference cycles) and the peak overshoot beyond it are
  printed for both, and settle_error_pct is the model's settle time against the run's, in percent of
  the run's.
- The crossing and the overshoot are taken again after a four-cycle moving average of each record,
  because the run carries a pattern of about 0.3 degree every fourth cycle that the model lacks. The
  average lags by 1.5 cycles, which is taken off the crossing. The project rows settling_zero_crossing
  (within 20% of the run's crossing) and settling_overshoot (within 0.25 degree) hold these.

A 1 degree band sat on both overshoots (about 1 degree each), so each response settled at the end of
its fall or at the end of its tail by chance. The 0.3 degree band lies in the smooth tail of both.

The record is sized from the tail of the model's step response at the corner. A straight line through
the log of the model's deviation, from where it last exceeds 1 degree down to 0.01 degree, gives the
tail's time constant and its amplitude at the step. The record ends where that tail drifts by a
quarter of 0.1 degree over its last 32 cycles, and it is made half as long again, because the run's
tail came back 1.37 times later than the model's at ff_cold. A filter with a larger R1 C1 then gets
a longer run without a change to the bench.

.. list-table::
   :header-rows: 1

   * - Figure (loop bench, schematic, extracted divider, settling runs of 4f1bd1f to 9ca57e7)
     - tt
     - ss_hot
     - ff_cold
   * - static error before the step, run
     - -0.199 deg
     - -1.468 deg
     - +0.886 deg
   * - static error before the step, model
     - +0.434 deg
     - -0.927 deg
     - +1.128 deg
   * - settle time after the 10 degree step, run
     - 0.3203 us
     - 0.3260 us
     - 0.5046 us
   * - settle time after the 10 degree step, model
     - 0.2939 us
     - 0.3173 us
     - 0.3683 us
   * - first crossing of the static error, run
     - cycle 20.30
     - cycle 23.77
     - cycle 18.12
   * - first crossing of the static error, model
     - cycle 21.92
     - cycle 23.01
     - cycle 19.71
   * - peak overshoot, run
     - 1.494 deg
     - 1.109 deg
     - 2.258 deg
   * - peak overshoot, model
     - 1.464 deg
     - 1.436 deg
     - 2.003 deg
   * - drift over the last 32 cycles of the record (200 at tt and ss_hot, 250 at ff_cold), run
     - 0.013 deg
     - 0.004 deg
     - -0.023 deg
   * - drift over the last 32 cycles of the record (200 at tt and ss_hot, 250 at ff_cold), model
     - 0.018 deg
     - 0.043 deg
     - -0.005 deg
   * - settle_error_pct
     - 8.2%
     - 2.7%
     - 27.0%
   * - the model's detector gain, Q(phi) slope at its static offset
     - 200.4 uA
     - 159.3 uA
     - 195.7 uA

The loop locks before and after the step at every corner, and the ten-cycle run passes at every
corner (first cycle's charge 0.92, 0.94 and 0.96 times Icp times the error at tt, ss_hot and
ff_cold). The model takes its pfd, pump, detector and filter from the model bench's block runs made
at the corner inside the loop bench, with fb into the pfd through the prescaler's last cell and
cml2cmos, and nothing from the run that it is compared with. The figures come from settling runs
made with ``benches/loop.py --form settling``, one ngspice run at a time, on 4f1bd1f (ss_hot),
439b036 (tt) and 2140175 and 9ca57e7 (ff_cold), whose bench code is the same but for the record's
length, after lo_ctrl was given a working
reset in the run (design failures, "lo_ctrl never reset in the settling run"). The signoff run of
81fcad6 read 10.7, 5.8 and 8.9% before that fix.

- At tt and ss_hot settle_error_pct is 8.2% and 2.7%, within the 20% limit. After the step's first
  cycle the phase error at ss_hot stays within 0.21 degree of the run of 81fcad6 (0.03 in the
  median), and both tails lie near 0.3 degree below the static error for about a hundred cycles, so
  the band's edge decides the settle time, which moved from 0.3000 to 0.3260 us.
- At ff_cold the run's tail sits 0.4 degree below its static error from cycle 120 and comes back
  only between cycles 165 and 190 after the step, so on the 200-cycle record of those runs it
  drifted by 0.53 degree over the last 32 cycles and gave no figure. The record is now 250 cycles.
  On it the run settles in 0.5046 us against the model's 0.3683 us, so settle_error_pct is 27.0%,
  over the 20% limit. The ff_cold column is from a second run at ff_cold on 9ca57e7 with the
  250-cycle record, which gave the same run as the first and lo_ctrl's lock at 2.1828 us.
- On 250 cycles the tt and ss_hot runs keep the settle time, crossing and overshoot of the table,
  and their drift over the last 32 cycles reads 0.002 and 0.016 degree. The model's figures were not
  recomputed on 250 cycles at those corners.

In the CI run of 63c9788 it read 44.4% at
ss_hot, where the run came back from 0.46 degree below its static error with a time constant of some
240 cycles (design failures, "Settling tail below the static error"); that tail was not studied
again. The static errors before the step still differ by 0.63 degree at tt and 0.54 at ss_hot.

Runs with the lock verdict
^^^^^^^^^^^^^^^^^^^^^^^^^^

The loop bench was run at tt and ff_cold on 20ff50b (signoff sim, one corner at a time, schematic
with the extracted divider, on the pfd, cp and lpf of that tree). ss_hot was not run.

.. list-table::
   :header-rows: 1

   * - Figure (loop bench, signoff sim of 20ff50b)
     - tt
     - ff_cold
   * - balance from the bench's own pfd and pump run
     - +0.30 deg
     - +1.03 deg
   * - first error after cp_en (10 deg commanded, twin 1 MHz slow)
     - 12.62 deg
     - 12.57 deg
   * - static error before the step, and its distance from the balance
     - -0.20 deg, -0.50 deg
     - +0.52 deg, -0.51 deg
   * - first cycle's charge over Icp times the error (ten-cycle run)
     - 0.97
     - 1.01
   * - model's tail time constant, record and step after cp_en
     - 33.4 cycles, 300 cycles, 0.857 us
     - 26.7 cycles, 324 cycles, 0.926 us
   * - locked
     - 1
     - 1
   * - settle_error_pct
     - 8.1%
     - no figure
   * - first zero crossing after a four-cycle average, run and model
     - cycle 20.36 and 21.94 (7.8%)
     - no figure
   * - overshoot after a four-cycle average, run and model
     - 1.479 and 1.455 deg (0.023 deg)
     - no figure
   * - bench wall time, two runs at a time, beside other work on the machine
     - 18.8 minutes
     - 19.2 minutes

Both runs are the run length of lo_ctrl's lock count (2.24 us from cp_en), because the sized
acquisition and record (600 and 648 cycles) end before it. At ff_cold the run's error holds 0.52
degree before the step and after it, then moves to about 0.88 degree at 1.915 us and stays there, so
the record ends 0.367 degree from its static error and gives no settle time (design failures,
"Settling tail below the static error"). The bench then exits 1, so signoff takes no value from it
at that corner, lock figures included.

lo_ctrl's lock in the settling run
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

lo_ctrl starts the settling run in manual mode with the preset band and its start-up wait cut to the
last 24 clocks. It enables the pump, waits 64 clocks in acquisition and then counts 128 clocks with far
clear and vctrl inside the window. The count starts 0.73 us after cp_en. The 10 degree step (0.86 us at tt,
0.93 us at ff_cold in the runs of 20ff50b) does not set far, which stays low from cp_en to the run's end at every corner, so one count runs
through the step and lock comes 191 clocks (2.183 us) after cp_en. The run lasts 196 clocks from
cp_en (2.24 us). The band and trim codes are read from lo_ctrl's outputs through the d_cosim wrapper
when lock rises.

.. list-table::
   :header-rows: 1

   * - Figure (loop bench, schematic, extracted divider, settling runs of 4f1bd1f to 9ca57e7)
     - tt
     - ss_hot
     - ff_cold
   * - lo_ctrl_lock, set and held to the run's end
     - 1
     - 1
     - 1
   * - time to lock from cp_en
     - 2.1827 us
     - 2.1827 us
     - 2.1828 us
   * - band and trim codes at lock
     - 3, 16
     - 1, 16
     - 5, 16
   * - settling run, ngspice time and points (one run at a time, machine loaded)
     - 18.91 min, 72450
     - 15.35 min, 68860
     - 18.88 min, 76620

The project row lo_ctrl_lock holds the flag at every corner. The longer run costs about half again
the settling run's time: at ss_hot under the same load the 1.45 us run took 10.27 minutes for 38953
points (3cb6409).

Whole transistor loop
^^^^^^^^^^^^^^^^^^^^^

``make loop-full`` runs the whole top on transistors, the extracted divider included, from the fit's
lock voltage and a 10 degree start, one ngspice run at a time. The ten-cycle runs first gave 23.9,
24.3 and 30.4 ms a point at tt, ss_hot and ff_cold (``benches/loop.py --form ten`` on 3cb6409, three
runs side by side on a loaded machine), so the make target's 1.6 us (settled lock, the step and its
record) would take 4 to 6 hours a corner. The three runs below were therefore sized by count to end
within about three hours, 0.6 us at tt and ss_hot and 0.5 us at ff_cold, without the step, and each
is judged over its last 32 reference cycles. Their records are in runs/loop_full.

.. list-table::
   :header-rows: 1

   * - Figure (make loop-full on 4f1bd1f, schematic, extracted divider, three runs side by side)
     - tt
     - ss_hot
     - ff_cold
   * - locked over the last 32 reference cycles
     - 1
     - 1
     - 1
   * - static phase error
     - +0.07 deg
     - -0.83 deg
     - +0.61 deg
   * - drift over the last 32 cycles
     - -0.041 deg
     - -0.058 deg
     - -0.052 deg
   * - time points of the loop run
     - 336506
     - 335619
     - 282408
   * - time per point
     - 18.86 ms
     - 18.88 ms
     - 25.21 ms
   * - ngspice time of the loop run, and wall time with the fit
     - 105.8 min, 118.5 min
     - 105.6 min, 116.9 min
     - 118.7 min, 127.8 min
   * - ngspice time of the make target's 1.6 us, extrapolated
     - 4.58 h
     - 4.57 h
     - 6.12 h

A corner of the whole transistor loop to settled lock and through the step takes about 4.6 hours or
more, against CI's 30 minutes for everything, which is why the settling run and the ten-cycle run
stand in for it. At their ends the whole transistor loop holds +0.07, -0.83 and +0.61 degrees at tt,
ss_hot and ff_cold, still drifting by about 0.05 degree over 32 cycles, where the settling run with
the fitted twins holds -0.20, -1.47 and +0.88 degrees before its step and the detector bench's
balance reads +0.18, -1.08 and +0.80 degrees (signoff run of 81fcad6).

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
address and bits 11 to 0 the data. A read returns its data in the same frame. Only a frame of
exactly 16 clocks writes, at the rise of chip select, so a frame cut short or run long writes
nothing. A write to a read-only or unknown address changes nothing, and while cal_en is set a write
to BAND or TRIM is ignored, because those registers then hold the band and code that calibration
found. The interface is sampled by the control clock, so frames sent while the reference is missing
are lost.

The logic bench closes lo_ctrl around the model at the three corners' fits and runs 17 cases (lock
at both ratios, a target on a band boundary, a band one count above the target, a failed acquisition,
no band holding the target, a dead oscillator, vctrl drifting out of the window over either rail,
reference gaps in lock and inside a count window, a stopped feedback, cooling from 105 to -40 C,
trim tracking, phase hits in lock, N written in lock, every register over SPI and bad SPI frames).
The band one count above the target runs at exactly 257/256 of it where the hold switch leaves
vctrl, so a long window holds 257 fb4 periods at any phase and ERROR must read +1. The bad SPI
frames include BAND and TRIM writes with cal_en set and BAND writes run to 17 and 48 clocks.

The cases also hold the sequencer's timing at the ports, in control clocks counted from the release
of reset:

- The trim search moves the trim on clocks 298, 330, 362 and 394. Reset leaves the reference gap
  flag set, so the 263-clock (3 us) bias wait starts on the fourth clock, and each trial code is
  held for 32 clocks.
- Acquisition starts with the highest trim code that leaves amp_hi low at the chosen band, whether
  the refinement stepped up or down to it.
- Lock is set 131 clocks after the last far, vc_lo or vc_hi that the logic sampled, which is 128
  clean clocks behind a two-flop synchroniser. Phase hits that run on into the lock check give
  this count exactly, and the first lock at either ratio must wait at least as long.
- After a reference gap, cp_en stays low and hold stays high until the fifth clock, when the gap
  flag has crossed the synchroniser and its clear has crossed back.
- A drift that rails vctrl high or low steps the band once toward the window's centre and
  acquires again, with no new search.

The reset test in Icarus reads every register through SPI straight after the release of reset, and
it counts every register bit read as unknown together with every output bit ever unknown.

In the logic bench runs of 2a8fb80, one fit at a time (``benches/logic/run.py --params``), every
case passed at the three fits (51 case runs), and the reset test found no unknown output or register
bit during or after reset, with the clock running and stopped.

Implementation
~~~~~~~~~~~~~~

lo_ctrl is placed and routed by the kit's stock OpenROAD flow (the ORFS ihp-sg13g2 platform) through
flow/flow.sh, from synthesis with read_slang to the finish step. The kit's density fill is then added
to the routed GDS, the flow's KLayout DRC runs on the filled GDS, and the kit's KLayout LVS deck
(deep mode) compares it with a CDL of the routed netlist that lists the fill cells too, and with the
kit's standard-cell CDL. The flow's own LVS target is not used, because the
platform names no LVS deck for it.

Timing is repaired and judged at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners
in one session, with a 5% derate early and late on cells and nets. clk and fb4 are both 87.5 MHz
clocks. They meet only through two-flop synchronisers and a count that is read while it stands
still, so the SDC gives each direction of the crossing a bound of one period without clock latency
and no hold check. Inputs and outputs have 20% of the period against clk. After the clock tree is
built the SDC is read again with propagated clocks, and only then is timing repaired.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - CORNERS
     - slow fast
     - without it the flow repairs one corner
   * - CORE_UTILIZATION, PLACE_DENSITY
     - 40%, 0.65
     -
   * - CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE
     - 8, 100 um
     - the kit's Liberty allows a fanout of 8 on the clock too
   * - CTS_BUF_LIST
     - sg13g2_buf_2, _4 and _8
     - with every buffer the tree took sg13g2_buf_16 for most leaves
   * - MAKE_TRACKS
     - 0.48 um across, 0.42 um upward, Metal1 to Metal5
     - the platform's tracks miss the cells' grid
   * - FASTROUTE_TCL
     - layer adjustment 0.3, Metal2 to Metal5
     -
   * - SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL
     - 1, SDC read again, then repair and legalisation
     - repair sees propagated clocks
   * - HOLD_SLACK_MARGIN
     - 0.05 ns
     -
   * - FILL_CELLS, USE_FILL
     - sg13g2_decap_8 and _4, sg13g2_fill_2 and _1, the flow's metal fill
     - the decaps carry Activ into the rows
   * - density fill (flow/fill.py)
     - the kit's Activ/GatPoly and Metal filler, Metal distance 0.42 um
     - the deck's global density rules

With the tree limited to buffers up to sg13g2_buf_8 the slacks moved by less than 5 ps, and the flow's
own estimate of the clock's power at the slow corner fell from 0.73 to 0.47 mW.

The figures below come from flow/flow.sh and ``signoff sim signoff/lo.toml flow`` on 2243d8e, and the
slacks are the flow's own after extraction of the routed layout.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - die
     - 278.7 by 278.7 um, with a 17.5 um margin around the core
   * - standard-cell area
     - 25500 um2 (43% of the core), 23760 um2 after the flow's synthesis
   * - cells
     - 1698, of them 227 flip-flops, 73 clock-tree buffers and inverters and 20 hold buffers, and 3504 fill cells (2560 decaps)
   * - setup slack, slow / fast
     - 5.403 / 6.135 ns
   * - hold slack, slow / fast
     - 0.225 / 0.066 ns
   * - routing violations
     - 0
   * - KLayout DRC markers
     - 0
   * - LVS
     - netlists match, 0 errors

The kit's filler fills only inside the hole of an EdgeSeal ring, so flow/fill.py draws one just
outside the block's box on a scratch copy of the routed GDS, runs the kit's Activ/GatPoly and Metal
filler macros on it, and copies the filler shapes (datatype 22) back into a cell of their own in
6_final.gds. No seal ring is left in the block. The stock finish step copies the merged GDS to
6_final.gds on every call, so flow/flow.sh fills after finish and runs the stock DRC with the filled
GDS held as it is. In batch mode the Metal macro keeps 1.5 to 2 um between its squares, which left
Metal1 to Metal3 near 24%, so the script sets the distance to 0.42 um, the floor that the macro's own
options allow.

The Activ fill fits only in the 17.5 um margin, because the fill cells' own Activ, GatPoly and Cont
keep it out of the rows. The rows therefore take decaps ahead of the fill cells, which brings the
core's Activ from 30.0 to 40.7%. The decaps are transistors between VDD and VSS in the GDS, so the CDL
for LVS is written with the fill cells (write_cdl -include_fillers). The routed gate netlist that the
power bench reads does not contain them.

Densities over the block's box (KLayout over the GDS of 2243d8e) are given below. The first column is
the flow's GDS before the decaps and the kit's fill.

.. list-table::
   :header-rows: 1

   * - Layer
     - Flow's GDS
     - Filled
     - Rule
   * - Activ
     - 23.0%
     - 39.7%
     - 35 to 55%
   * - GatPoly
     - 15.1%
     - 26.8%
     - at least 15%
   * - Metal1, Metal2, Metal3
     - 19.6, 16.2, 17.8%
     - 44.3, 36.1, 37.2%
     - 35 to 60%
   * - Metal4, Metal5
     - 29.7, 33.6%
     - 49.1, 50.1%
     - 35 to 60%

The kit's fill is added to the GDS only, so the flow's slacks do not include its coupling. A scratch flow
at 65% utilization with the kit's fill and no decaps gave Activ 36.3% but Metal2 30.7% and Metal3
33.6%, because the denser routing leaves less room for the metal fill.

From a clean tree the flow takes 5.3 minutes with two threads (flow/flow.sh on 2243d8e beside other
runs, LVS about 40 s of it), and the fill adds about 11 s. The flow bench runs flow/flow.sh again,
which finds the flow up to date but writes the GDS again and repeats the fill, DRC and LVS, 63 s in
the same conditions.

Quadrature outputs
------------------

The divider is a master-slave CML latch pair with one npn13G2 level over lv MOS clock pairs of
51/0.13 um in 15 fingers, clocked from the tank through 1 pF onto a 0.9 V bias. Each latch runs
2.1 mA into 250 Ohm (0.52 V swing). Each latch device is a single npn13G2 instance, because the kit
draws an area error for every instance whatever its Nx, and that error also scales the capacitance
on the latch outputs that sets their delay. The lower load resistance at the larger swing cuts the
delay spread that this capacitance error gives. Each buffer has eight npn13G2 instances a side at
2.9 mA into 105 Ohm and drives 100 fF a side with 0.3 V.

The quad bench drives the divider through a real coil at about 150 mV a side, with bias from the
bias block. That was the least amplitude that the trim left before the tank was retuned for the
extracted divider; the trim now leaves at least 163.1 mV at any corner (osc bench, signoff run of
81fcad6), so the bench drives the divider with less than the trim gives (pending list, quad_drive). The tank is retuned for the
divider's load, and two short runs set the drive by a secant step before the long run, which the
drive check holds within -10 and +6% of 150 mV. The bench prints the I/Q error at the buffer outputs
(the row) and at the divider's own outputs.

Layout
~~~~~~

.. image:: img/quad_div2_layout.png

quad_div2 is drawn by a short gdstk script (layout/quad_div2.py) from the kit's cells, 108.8 by
58.7 um. The master latch sits above the output bus and the slave below it, mirrored about the bus,
so ip, in, qp and qn each get one Metal3 track with ground shields between them and the same stubs
and vias. The two clock gate spines swap columns at mid-height, so each gate has one hold and one
track segment and the same neighbours. The divider's own configuration (signoff/quad_div2.toml)
holds zero DRC errors, an LVS match, and its systematic I/Q error with no mismatch, driven at
10.85 GHz with 150 mV a side and the buffers' input as load.

.. list-table::
   :header-rows: 1

   * - Corner (quad_alone bench, no mismatch)
     - Schematic
     - Extracted
   * - tt
     - 0.008 degrees
     - 0.014 degrees
   * - ss_hot
     - 0.009 degrees
     - 0.018 degrees
   * - ff_cold
     - 0.009 degrees
     - 0.012 degrees

These figures are from the signoff run of that configuration on 00d2996, with the buffers' input then
taken as 42 fF a side. In the first layout two pairs of output stubs ran side by side and gave 0.15
to 0.23 degrees (design failures).

Every bench of the chip that holds the divider simulates Magic's extraction of this layout
(capacitance only), with the fingers of each MOS device merged into one instance of the kit's
multi-finger model by layout/quad_div2_extracted.py (make extracted). Magic writes the seven MOS
devices as 145 fingers, and with a device a finger the osc and model benches passed their
time-outs in CI. The kit's model gives fifteen single fingers fifteen times the outer fringe
capacitance of one device with ng = 15, so the finger by finger netlist would load the tank by
about 33 fF a side more (AC runs of the divider alone at tt: 173 fF a side against 140 fF merged
and 138 fF for the schematic). The layout draws each device as the kit's multi-finger cell, whose
model is the ng form, and the band-centre capacitors are set for the merged netlist (design
failures, 'Fingers read apart by the kit's model').

I/Q mismatch study
~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Corner (quad bench, extracted divider with its fingers merged, 20 samples, signoff run of 81fcad6)
     - Worst I/Q error, buffer outputs
     - Sigma
     - Worst at the divider's outputs
     - Duty cycle
   * - tt
     - 2.82 degrees
     - 0.70
     - 2.29 degrees
     - 49.72 to 50.30%
   * - ss_hot
     - 3.34 degrees
     - 0.77
     - 2.64 degrees
     - 49.63 to 50.50%
   * - ff_cold
     - 2.52 degrees
     - 0.67
     - 2.28 degrees
     - 49.78 to 50.22%

Every sample's drive landed at 143.3 to 148.9 mV a side, inside the drive check and below the
least amplitude that the trim now leaves (163.1 mV, osc bench of the same run). On the same seeds
the schematic with the extraction's wire loads read 2.59, 2.38 and 2.64 degrees (clean-clone CI run
of 7528192), and the extraction with a device a finger 2.19 (18 samples), 2.96 and 1.79 degrees (8
samples; clean-clone CI run of 810d417). The kit's mismatch draws follow the instances' order in the
netlist (adding buffer instances moved the divider's own draws, design failures), and the extraction
orders the devices otherwise than the schematic, so these are other draws of the same spread rather
than the layout's share: the worst of 20 moves by more than the sigma of 0.7 degree between draws. The layout's own share is the systematic
error below, 0.012 to 0.018 degree. The parts of the error against the plan's budget are these.

.. list-table::
   :header-rows: 1

   * - Part
     - Budget, worst of 20
     - Measured
   * - latches and loads
     - 0.6 degrees
     - about 0.2 degrees on the worst tt sample, the part that does not fall with more drive
       (2.38 degrees at 150 mV and 1.51 at 250 mV, scratch runs, schematic divider)
   * - clock pairs
     - 0.5 degrees
     - about 2.2 degrees on that sample, the part that falls as one over the drive; the kit's
       threshold mismatch gives 0.66 degree of sigma for the two latches' pairs (estimate)
   * - the oscillator's differential offset
     - 0.3 degrees
     - not measured, since the bench drives a symmetric tank
   * - buffers
     - 0.2 degrees
     - 0.49 degree rms at ss_hot (buffer outputs less divider outputs, edge by edge, scratch
       runs on 20 samples)
   * - layout
     - in the latches' part
     - 0.01 degree with no mismatch (quad_alone above)

On the extracted divider the 2 degree row is missed at every corner, worst at ss_hot, and so is the
1 degree stretch row. Most of what is left is the clock pairs' offset,
which more gate area cuts only as its square root while it loads the tank and adds loss (design
failures).

Prescaler
---------

The feedback divider is a chain of four divide-by-2/3 cells after Vaucher. Each cell holds four CML
latches with one npn13G2 level over MOS clock pairs, clocked through cmim onto a bias near 1.0 V.
The tails are 600, 300, 150 and 100 uA from cell 1 to cell 4, and the loads give 0.33 V over itail.
The modulus and swallow latches drive single-ended gates whose reference is the mean of the cell's
outputs, so their loads are 1.3 times the others (0.39 V swing) to keep the modulus pulse well past
that reference. cml2cmos turns the last cell's output into the feedback edge.

The presc bench drives cell 1 from a tank on the real coil at the least amplitude that the trim
leaves (150 mV a side, checked within -10 and +6%) and feeds the chain's bias inputs from 50 uA
sources, because the bench's operating point on the bias block still fails at some corners. The
chain's power includes those bias currents.

.. list-table::
   :header-rows: 1

   * - Corner (presc bench, schematic)
     - Commit
     - Ratio at p = 1111 and 1110
     - Drive a side
     - Chain power, N = 31 and 30
   * - tt
     - 32cb76e
     - 31 and 30
     - 144.9 mV
     - 6.44 and 6.53 mW
   * - ss_hot
     - 32cb76e
     - 31 and 30
     - 149.6 mV
     - 6.22 and 6.26 mW
   * - ff_cold
     - 32cb76e
     - 31 and 30
     - 150.2 mV
     - 6.63 and 6.78 mW
   * - slow process, -40 C
     - 8ba5c87
     - 31 and 30
     - 150.6 mV
     - 5.98 and 6.03 mW
   * - fast process, 105 C, low supplies
     - 8ba5c87
     - 31 and 30
     - 150.1 mV
     - 6.16 and 6.26 mW
   * - slow devices, fast passives
     - 8ba5c87
     - 31 and 30
     - 149.5 mV
     - 5.84 and 5.92 mW
   * - fast devices, slow passives
     - 8ba5c87
     - 31 and 30
     - 151.7 mV
     - 6.99 and 7.09 mW

The drive is the lesser side's half swing over the whole run, start-up included, and the settled
swing is about 145 mV a side. The chain draws at most 7.09 mW from vdd and vddl together, against its
8.3 mW budget. Slow devices with fast passives are the hardest case, because fast rppd against the
fixed bias current shrinks every swing. There N = 31 holds down to a settled drive of 80 mV a side,
and at 70 mV cell 1 stops swallowing while N = 30 still holds (one-off runs of the presc deck with
the drive scaled, schematic, blocks of 32cb76e). The crossings configuration keeps both ratios at
that corner as rows.

Bias
----

The bias block is a current-mode band gap. Its core runs 5 uA a branch, set by VBE and VT ln 8 over
rppd, and every output is a copy of the core's 1/1 um pmos finger, so each current is the band-gap
voltage over rppd and tracks the resistors of the blocks that it feeds. vbias is a fixed drop below
vdd (twenty unit sinks through 3.6 kOhm), vthr is a tap between vdd and vbias, vvar is regulated at
1.3 V against a 1.0 V reference, and vmid is half of vddl.

.. list-table::
   :header-rows: 1

   * - Port
     - Content
   * - ibias_vco
     - 50 uA from the filtered vco mirror
   * - ibias_pd, ibias_qd, ibias_bufi, ibias_bufq, ibias_ps1 to ibias_ps4
     - 50 uA each from vdd
   * - ibias_c2c, ibias_cp, ibias_vcm
     - 50 uA each from vddl
   * - vbias
     - about 0.4 V below vdd, 50 pF to vdd
   * - vthr
     - 0.64 of the way from vdd to vbias
   * - vvar
     - 1.3 V, top of the vco's varactor ladder
   * - vmid
     - half of vddl, for the filter's hold
   * - en
     - bias_en from lo_ctrl, vddl level

The lines that reach the oscillator carry the core's noise where the loop no longer suppresses it.
The core's flicker is the largest part, because its pmos are the small 1/1 um finger that the outputs
share. Three rppd and cap_cmim filters therefore sit between the core and the oscillator:

- the quiet line, which feeds the vbias sinks, the vco mirror and the tail of the vvar amplifier
  (500 kOhm, 12 pF, 26 kHz);
- the gate of the vco mirror, behind the quiet line's folded copy (500 kOhm, 10 pF to vdd, 32 kHz);
- the reference of the vvar amplifier, 50 uA into 20 kOhm (2 MOhm, 5 pF, 16 kHz).

Their time constants of 5 to 10 us could not settle in the 3 us start wait, so each filter resistor
has a MOS switch across it that is closed while a timer in the block runs. The timer is 250 kOhm and
9.3 pF charged from vdd once en rises, and its inverter opens the switches 0.9 to 1.4 us after en
(ff_cold to ss_hot, start-up deck with the switches probed, schematic), after the filtered nodes have
settled. Opening them leaves every output inside its 1% band in the start-up bench. While the
timer runs, a copy of the vvar output device doubles its drive, because 10 uA slews the 21 pF on vvar
too slowly. The vvar amplifier runs 20 uA with 32/2 um inputs and 80/2 um loads against its own
noise, and 5 pF across the upper divider resistor shorts the divider's noise above 0.7 MHz. vbias
carries 50 pF to vdd against the noise of its sinks.

.. list-table::
   :header-rows: 1

   * - Figure (start-up bench, schematic, cee232e)
     - tt
     - ss_hot
     - ff_cold
   * - vbias settled to 1% after en
     - 690 ns
     - 782 ns
     - 576 ns
   * - vvar settled
     - 1525 ns
     - 1257 ns
     - 1245 ns
   * - vthr settled
     - 607 ns
     - 680 ns
     - 510 ns
   * - vmid settled
     - 1222 ns
     - 1338 ns
     - 1118 ns
   * - ibias_vco settled
     - 525 ns
     - 755 ns
     - 371 ns
   * - vdd - vbias, vvar, vthr
     - 0.420, 1.302, 1.228 V
     - 0.416, 1.293, 1.155 V
     - 0.426, 1.307, 1.300 V
   * - ibias_vco and ibias_pd
     - 52.00 and 50.41 uA
     - 45.22 and 45.17 uA
     - 60.46 and 56.60 uA
   * - vvar noise at 1 and 4 MHz
     - 23.6 and 7.3 nV/rtHz
     - 22.3 and 6.5 nV/rtHz
     - 23.2 and 8.1 nV/rtHz
   * - bias power
     - 1.38 mW
     - 1.16 mW
     - 1.65 mW

Before the filters the bench gave 1.89, 2.44 and 1.42 us for vvar and 169 nV/rtHz at 1 MHz at ss_hot,
and the block took 1.26 mW at tt. The filters' feeds and the larger vvar amplifier add about 0.12 mW.

The bias's share of the jitter at the LO (10 kHz to 100 MHz) is an estimate from the oscillator's
pushing by tail current and vbias, its gain on the varactor taps and .noise of the bias block with the
oscillator at rest (model). Before the filters it was 513 to 545 fs at ss_hot (scratch run of the
model's jitter functions on a35275a with the committed fit), and the core's flicker
reached the tail mirror through the quiet line and the taps through vr, most of it between 30 kHz and
1 MHz.

.. list-table::
   :header-rows: 1

   * - Bias jitter at the LO
     - tt
     - ss_hot
     - ff_cold
   * - model bench, worse ratio (cee232e)
     - 69.9 fs
     - 66.5 fs
     - 59.1 fs
   * - through the tail, vbias and the taps, N = 30 (scratch run on cee232e, committed fits)
     - 54.9, 4.5 and 48.3 fs
     - 48.7, 3.9 and 48.1 fs
     - 40.5, 4.3 and 43.5 fs
   * - in all at N = 30 with vbias held for the tail's run (same scratch run)
     - 57.3 fs
     - 56.9 fs
     - 52.4 fs

The model takes the tail's noise with the tail node held by a source, so vbias noise also reaches it
as emitter current of the core pair, besides its own pushing. In the running oscillator the tail DAC
fixes that current and vbias only moves the tail node, so the model's bias figure is high by about a
fifth. The 50 pF on vbias is sized against the model's figure as it stands.

Power
-----

The whole chip on transistors near lock at N = 31 draws 26.82 mW at tt (power bench, signoff sim at
tt of 3f6156d, extracted divider, the other blocks schematic): 24.45 mW from vdd, 1.44 mW from vddl
for the analog blocks, and 0.94 mW for lo_ctrl as its routed netlist from the OpenROAD flow, clock
tree included and wires left out, on the kit's standard-cell transistor netlists. The Yosys gate
netlist, whose clock pins the sources drove directly, took 0.50 mW (signoff sim at tt of 5d56777).
The bench took 14.6 minutes beside other runs, 9.3 of them in the logic's deck. The redesigned divider takes 5.95 mW and each eight-instance buffer 4.5 mW at
tt (quad bench, mean of the 20 samples of the signoff run of 81fcad6). The buffers drive 100 fF
per side. The logic runs in a deck of its own at the same corner, with every node started in its
lock state, because in one deck with the chip it would cost about 0.37 s a point at the oscillator's
time step.

Crossings
---------

The block benches ran once at the crossings of the specification's ranges (make crossings, results
under runs/crossings, blocks before the five-section varactors): slow process at -40 C, fast process
at 105 C and the low supplies, and slow devices against fast passives and the reverse. The bias
start-up and vcmon benches hold every row there. These are open: the core's base current reverses
(-0.5 uA) at fast devices with slow passives and -40 C, and the quad bench's drive check fails at fast
devices with slow passives. The prescaler chain divides by 31 and 30 at the four crossings since its
end-of-cycle latches got 1.3 times the load (presc bench, schematic, 8ba5c87), and that run missed
edgemon_holds at slow devices with fast passives (-0.48%) before edgemon's mend below.

At slow process and -40 C edgemon's ok rose only 24 ns after the first reference edge, because the
hold node settled just above the Schmitt inverter's rising threshold. With a lower rising threshold
edgemon now holds both of its rows at that crossing, at fast process with 105 C and the low supplies,
and at the three corners (presc bench, schematic, 5df0e9b). The rise of ok is read from the bench's
own waveform.

.. list-table::
   :header-rows: 1

   * - Case
     - Lowest ok from 20 ns
     - ok rises after the first edge
     - Timeout
     - Power
   * - tt
     - 99.99 %
     - 9.1 ns
     - 12.4 ns
     - 0.014 mW
   * - ss_hot
     - 99.99 %
     - 9.4 ns
     - 16.5 ns
     - 0.012 mW
   * - ff_cold
     - 99.99 %
     - 9.0 ns
     - 8.9 ns
     - 0.018 mW
   * - ss, -40 C
     - 99.99 %
     - 13.0 ns
     - 19.4 ns
     - 0.011 mW
   * - ff, 105 C, low supplies
     - 99.99 %
     - 6.4 ns
     - 9.1 ns
     - 0.015 mW

Open items
----------

The rows that are not met and the parts that are not built yet are listed in the project's pending
list, which CI prints. The main ones for a user are these.

- the pump's charge gain, which the cascodes did not bring down, and its charge at zero skew and
  recovery, which follow the static phase error;
- the I/Q phase error on the extracted divider (3.34 degrees worst at ss_hot against 2);
- the static phase error at ss_hot and ff_cold, the detector gain near lock, and the pump's up/down
  mismatch;
- the oscillator benches' trim decisions, which read amp_hi after 1.8 ns where the logic waits
  366 ns, so the logic's codes and amplitudes differ from those benches' figures;
- the failures at the crossings above.
