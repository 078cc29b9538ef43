Quadrature LO synthesizer datasheet
===================================

The synthesizer locks a Class-C LC oscillator on npn13G2 HBTs to a 350 MHz reference with N = 30 or
31, so the oscillator runs at 10.50 or 10.85 GHz. A CML master-slave divide-by-2 gives I and Q at
5.25 or 5.425 GHz, and two CML buffers drive 100 fF per side. The oscillator, the CML blocks and the
buffers run from vdd (1.5 V), and the phase detector, pump, filter and CMOS dividers from vddl
(1.2 V), each within 5% either way, from -40 to 105 C.

This is a first cut. Every analog block is on transistors and the loop locks on transistors at the
typical corner. The calibration logic, the loop model and the divider's layout come later, and the
rows that need them are open. Every figure below names the run that made it. All of them come from
schematics (the transistor netlists with estimated wire loads), since no block is drawn yet.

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
   * - hold, cp_en, far_clr, bias_en, rst_n
     - in
     - filter hold to vmid, pump enable, clear of the phase-error flag, bias enable, divider reset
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
Fine tuning uses four sections of MOS varactors on each side, AC-coupled through cap_cmim and biased
from a ladder on vvar at 0.85, 1.0, 1.15 and 1.3 V. The tank sits at vdd through the coil's centre
tap, so a varactor tied straight to vctrl would stay in strong inversion over the whole window. The
staggered sections put the window of 0.3 V to vddl - 0.3 V on the C-V slope and keep the local gain
within 0.77 to 1.23 of each band's mean.

.. image:: img/tuning_curves.png

Tuning curves of the eight bands over the window (osc bench, schematic, CI run of this tree), with
the specified range shaded. Each band is drawn through its three measured points.

Changes from the CMOS Class-C original
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The design starts from the Class-C VCO of Mazzanti and Andreani ("A 1.4mW 4.90-to-5.65GHz Class-C
CMOS VCO with an Average FoM of 194.5dBc/Hz", ISSCC 2008, paper 26.2). We kept its structure and
changed what the HBT pair and the kit require.

- The coupling capacitors are kept. They let the bases sit below the collectors, so the pair can
  swing without saturating, and they set the drive of the pair through k.
- The original keeps its MOS pair out of the triode region. For the HBT pair the matching limit is
  forward bias of the base-collector junction. The peak V_BC is (vbias - vdd) + A(1 + k), so the
  amplitude is trimmed to the highest code that keeps it below zero. vbias comes from an HBT replica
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
- Peak VCE reaches about vdd + A, above the npn13G2's open-base BVCEO of 1.4 V, so the base is kept
  at a low DC impedance and the osc bench prints the peak VCE.

Loop
----

The pfd is a tristate detector of two resettable flip-flops with a one-inverter reset delay. Its
flag far is set when up or dn stays on for more than about twice the reset pulse and is held until
clr, which is a level: far stays low while clr is high. The pump is cascoded and steers 150 uA, with
a replica branch whose amplifier holds the replica node at vctrl and trims the down current. The
filter is third order in rppd and cap_cmim (R1 = 10 kOhm, C1 = 14 pF, C2 = 0.3 pF, R3 = 5 kOhm,
C3 = 0.3 pF), with a hold switch to vmid.

The loop is closed on transistors at N = 31 from preset codes (band 2, trim 16, p = 1111). A whole
transistor run to settled lock costs 18 to 43 ms a point, several hours for the 1.2 us that the linear
model asks, so the loop bench uses the two split runs of the plan. Each figure names its run.

.. list-table::
   :header-rows: 1

   * - Run (loop bench, tt, schematic)
     - Result
   * - oscillator fit, whole transistor top at three vctrl levels
     - 700 MHz/V at the lock point, lock at vctrl = 0.408 V
   * - settling, pfd, cp and lpf on transistors, fitted oscillator and divider twins
     - locked, settled within 0.21 us, static phase error -4.05 degrees
   * - ten reference cycles, every block on transistors, started in lock
     - 30.93 to 31.07 oscillator cycles per reference cycle, pump correction of the right sign

The loop locks at tt. At ss_hot the ten-cycle run counts right but fails the check of the
correction's sign, and at ff_cold the whole top's operating point does not converge, so the row
for every corner is open. The settling run's lock transient at tt is below.

.. image:: img/lock_transient.png

Quadrature outputs
------------------

The divider is a master-slave CML latch pair with one npn13G2 level over MOS clock pairs of
34/0.13 um, clocked from the tank through 1 pF onto a 0.9 V bias. The clock pairs set most of the
I/Q error, since the coupling removes the tank's own offset. Each latch device is a single instance,
because the kit draws an area error for every npn13G2 instance whatever its Nx, and that error also
scales the capacitance on the latch outputs that sets their delay.

I/Q mismatch study
~~~~~~~~~~~~~~~~~~

Twenty fixed-seed mismatch samples at each corner, at both lock frequencies, with the buffers
loaded by 100 fF per side (quad bench, schematic, CI run):

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst I/Q error
     - Duty cycle
   * - all three corners
     - 1.82 degrees (ss_hot, sample 12), 17 of 60 samples above 1 degree
     - 49.45 to 50.71%

Without mismatch the error is 0.03 to 0.05 degrees. Runs with the mismatch of one part turned off
(ten samples at tt, run by hand) give up to 1.13 degrees from the divider alone and up to 0.70
degrees from the buffers alone. The 2 degree row is met and the 1 degree stretch row is missed. A
capacitance of 2 fF between ip and in moves the phase by 0.9 degrees, so the drawn divider must keep
its I and Q wiring symmetric.

Power
-----

Block power at tt from the block benches (schematic): quad_div2 4.15 mW, each lo_buf 2.31 mW, the
prescaler chain with its bias 6.48 mW, cml2cmos 0.24 mW, bias 1.03 mW, pfd 0.26 mW, cp 0.37 mW.
The whole transistor chip drew 18.1 mW at tt in a power bench run of an earlier tree (analog only,
the loop not yet settled). In this tree that bench's operating point does not converge, and the
logic is not included, so the power row is open.

Open items
----------

The rows that are not met and the parts that are not built yet are listed in the project's pending
list, which CI prints. The main ones for a user of this first cut are these.

- lock on transistors at ss_hot and ff_cold;
- the loop model (bandwidth, phase margin, jitter, lock time and its agreement with the transistors);
- lo_ctrl with its bench and flow, including the trim tracking in lock and the recovery after a
  reference gap that the design review asks for;
- the drawn and extracted quad_div2;
- pump up/down mismatch of 2.5 to 3.1% at vctrl = 0.3 V, over the plan's 2%;
- oscillator gain of 620 to 1090 MHz/V, above the plan's 575 MHz/V, which the bandwidth rows will
  have to absorb;
- the runs at the crossings of the specification's ranges.
