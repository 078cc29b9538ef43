#!/usr/bin/env python3
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.osc import bessel_ratio, squegging_bound, tank_capacitance_per_side  # noqa: E402
from sizing.tables import header, lookup, mos_table, npn_table, run_ngspice  # noqa: E402

# BAND PLAN
LOCK_LOW = 10.42e9
LOCK_HIGH = 10.93e9
CORNER_SHIFT = 0.04
BANDS = 8
BAND_STEP = 160e6
BAND_WIDTH_SS = 310e6
WINDOW_TT = 0.6
WINDOW_SS = 0.54
CENTRE = 10.7e9

# COIL
COIL_L = 700e-12
COIL_Q = 11
COIL_END_R = 4e3
COIL_END_C = 12e-15

# CORE AND BIAS
AMPLITUDE = 0.25
VBIAS_BELOW_VDD = 0.40
CORE_NX = 4
IBIAS = 50e-6
UNIT_FINGER_CURRENT = IBIAS / 4
UNIT_FINGER_WIDTH = 4e-6
TRIM_LSB_FINGERS = 6
FIXED_FINGERS = 40
WORKING_TAIL = 0.36
SQUEGGING_MARGIN = 1.4

# VARACTORS
VARACTOR_SECTIONS = ((6.0, 10.8), (4.2, 9.0), (3.6, 8.4), (4.2, 9.0), (6.0, 10.8))
VARACTOR_TAPS = (0.6, 0.775, 0.95, 1.125, 1.3)

# KIT
CMIM_AREA = 1.5e-3
CMIM_EDGE = 40e-12
VT = 0.025865


def cmim(capacitance):
    """Side of a square cap_cmim in um for a capacitance in F."""
    side = math.sqrt(capacitance / CMIM_AREA / 1e-12)
    for _ in range(5):
        side = math.sqrt((capacitance - 4 * side * CMIM_EDGE * 1e-6) / CMIM_AREA / 1e-12)
    return side


def cmim_value(side):
    return CMIM_AREA * side * side * 1e-12 + 4 * side * 1e-6 * CMIM_EDGE


def side_admittance(instance, includes, sources="", freq=CENTRE, corner="tt", level=1.5):
    """Capacitance and parallel resistance of one side of a load driven differentially at freq."""
    lines = "\n".join(f".include {ROOT / 'blocks' / name}" for name in includes)
    deck = f"""load admittance
{header(corner, 27)}
{lines}
Vdd vdd 0 1.5
Vddl vddl 0 1.2
{sources}
Vtp tp 0 dc {level} ac 0.5
Vtn tn 0 dc {level} ac 0.5 180
{instance}
.control
set num_threads=1
ac lin 1 {freq} {freq}
let y = -i(Vtp) / 0.5
let c = imag(y) / (2 * pi * {freq})
let r = 1 / real(y)
echo "$&c $&r" > load.dat
.endc
.end
"""
    data = run_ngspice(deck, ["load.dat"])["load.dat"]
    return float(data[0, 0]), float(data[0, 1])


def varactor_curve(width, coupling, corner="tt", temp=27):
    """Capacitance of one coupled varactor section against its gate-to-channel voltage."""
    deck = f"""varactor section
{header(corner, temp)}
Vtank tank 0 dc 1.5 ac 1
Vgate tap 0 1.0
Vchannel channel 0 0
XC tank gate cap_cmim w={coupling}u l={coupling}u
XR tap gate 0 rppd w=0.5u l=30u b=0
XM channel gate channel 0 sg13_lv_nmos w={width}u l=0.5u ng=2
.control
set num_threads=1
alter Vchannel dc = 0.6
let index = 0
while index < 31
  let vgs = index * 0.04 - 0.2
  alter Vgate dc = vgs + 0.6
  ac lin 1 {CENTRE} {CENTRE}
  let cap = imag(i(Vtank)) / (-2 * pi * {CENTRE})
  echo "$&vgs $&cap" >> varactor.dat
  let index = index + 1
end
.endc
.end
"""
    data = run_ngspice(deck, ["varactor.dat"])["varactor.dat"]
    return data[:, 0], data[:, 1]


def base_capacitance(nx, collector_current):
    """Small-signal input capacitance of a common-emitter npn13G2 at a collector current."""
    table = npn_table(nx=nx, vce=1.0)
    vbe = lookup(table, "ic", collector_current, "vbe")
    deck = f"""base capacitance
{header('tt', 27)}
Vc c 0 1.0
Vb b 0 dc {vbe} ac 1
XQ c b 0 0 npn13G2 Nx={nx}
.control
set num_threads=1
ac lin 1 {CENTRE} {CENTRE}
let cb = imag(i(Vb)) / (-2 * pi * {CENTRE})
echo "$&cb" > base.dat
.endc
.end
"""
    return float(run_ngspice(deck, ["base.dat"])["base.dat"][0, 0]), vbe


def coil_check():
    """Q of one half of coil_pi with its end loss at CENTRE, and the DC current from its centre tap."""
    deck = f"""coil check
{header('tt', 27)}
.include {ROOT / 'blocks' / 'coil_pi.sp'}
Vct ct 0 1.5
Idrive 0 a dc 0 ac 1
Xcoil a b ct 0 coil_pi
Vb b 0 1.5
.control
set num_threads=1
op
let dc = i(Vct)
echo "$&dc" > coil_dc.dat
ac lin 201 {0.95 * CENTRE} {1.05 * CENTRE}
let z = v(a)
wrdata coil_q.dat real(z) imag(z)
.endc
.end
"""
    data = run_ngspice(deck, ["coil_dc.dat", "coil_q.dat"])
    freq, real = data["coil_q.dat"][:, 0], data["coil_q.dat"][:, 1]
    imag = data["coil_q.dat"][:, 3]
    index = int(np.argmin(np.abs(freq - CENTRE)))
    return float(imag[index] / real[index]), float(data["coil_dc.dat"][0, 0])


def tail_dac_current(corner="tt", temp=27, vddl=1.2, tails=(0.2, 0.5, 0.02)):
    """Tail DAC current at code 31 against the tail voltage, on the DAC section of the block itself."""
    text = (ROOT / "blocks" / "vco.sp").read_text()
    dac = text[text.index("* TAIL DAC"):text.index("* BAND BANK")]
    start, stop, step = tails
    deck = f"""tail dac
{header(corner, temp)}
.subckt tail_dac tail ibias trim0 trim1 trim2 trim3 trim4 vddl gnd
{dac}
.ends
Vddl vddl 0 {vddl}
Ibias vddl ibias {IBIAS}
Vtail tail 0 {WORKING_TAIL}
Vtrim trim 0 {vddl}
Xdac tail ibias trim trim trim trim trim vddl 0 tail_dac
.control
set num_threads=1
dc Vtail {start} {stop} {step}
let current = -i(Vtail)
wrdata dac.dat current
.endc
.end
"""
    data = run_ngspice(deck, ["dac.dat"])["dac.dat"]
    return data[:, 0], data[:, 1]


def tail_dac_capacitance(vddl=1.2):
    """Capacitance of the tail DAC and its wire at the working tail voltage, at twice CENTRE, code 31."""
    text = (ROOT / "blocks" / "vco.sp").read_text()
    dac = text[text.index("* TAIL DAC"):text.index("* BAND BANK")]
    deck = f"""tail dac capacitance
{header('tt', 27)}
.subckt tail_dac tail ibias trim0 trim1 trim2 trim3 trim4 vddl gnd
{dac}
Cw_tail tail gnd 5f
.ends
Vddl vddl 0 {vddl}
Ibias vddl ibias {IBIAS}
Vtail tail 0 dc {WORKING_TAIL} ac 1
Vtrim trim 0 {vddl}
Xdac tail ibias trim trim trim trim trim vddl 0 tail_dac
.control
set num_threads=1
ac lin 1 {2 * CENTRE} {2 * CENTRE}
let capacitance = imag(-i(Vtail)) / (2 * pi * {2 * CENTRE})
wrdata dac_cap.dat capacitance
.endc
.end
"""
    return float(run_ngspice(deck, ["dac_cap.dat"])["dac_cap.dat"][0, 1])


def main():
    # BAND PLAN
    low_tt = LOCK_LOW / (1 + CORNER_SHIFT)
    high_tt = LOCK_HIGH * (1 + CORNER_SHIFT)
    c_low = tank_capacitance_per_side(high_tt, COIL_L)
    c_high = tank_capacitance_per_side(low_tt, COIL_L)
    c_centre = tank_capacitance_per_side(CENTRE, COIL_L)
    step = 2 * BAND_STEP / CENTRE * c_centre
    print("BAND PLAN")
    print(f"  typical span {low_tt / 1e9:.2f} to {high_tt / 1e9:.2f} GHz for {LOCK_LOW / 1e9} to "
          f"{LOCK_HIGH / 1e9} GHz with {CORNER_SHIFT:.0%} corner shift")
    print(f"  tank per side {c_low * 1e15:.0f} to {c_high * 1e15:.0f} fF with {COIL_L * 1e12:.0f} pH")
    print(f"  band step {step * 1e15:.1f} fF per side for {BAND_STEP / 1e6:.0f} MHz at {CENTRE / 1e9} GHz")

    # COIL
    # The end loss sits behind the oxide capacitance: a series pair equal at CENTRE to COIL_END_C in
    # parallel with COIL_END_R, so the coil draws no DC current.
    omega = 2 * math.pi * CENTRE
    reactance = omega * COIL_L
    series = (1 / COIL_Q - reactance / (2 * COIL_END_R)) * reactance
    end_q = COIL_END_R * omega * COIL_END_C
    substrate = COIL_END_R / (1 + end_q ** 2)
    oxide = COIL_END_C * (1 + end_q ** 2) / end_q ** 2
    q, dc = coil_check()
    print("COIL")
    print(f"  series loss {series / 2:.2f} Ohm per half for Q {COIL_Q} with {COIL_END_R / 1e3:.0f} kOhm at each end")
    print(f"  each end {oxide * 1e15:.2f} fF of oxide over {substrate:.0f} Ohm of substrate")
    print(f"  parallel resistance {COIL_Q * reactance:.0f} Ohm differential, {COIL_Q * reactance / 2:.0f} Ohm a side")
    print(f"  coil_pi: Q {q:.2f} at {CENTRE / 1e9} GHz, {dc * 1e9:.3f} nA from the centre tap at 1.5 V")

    # LOADS ON THE TANK
    quad = side_admittance("Xquad tp tn ip in qp qn ibias vdd 0 quad_div2", ["quad_div2.sp"],
                           "Ibias vdd ibias 50u")
    presc = side_admittance("Xpresc tp tn fop fon 0 modout 0 ibias vdd vddl 0 presc23 itail=600u",
                            ["presc23.sp"], "Ibias vdd ibias 50u")
    peak = side_admittance("Xpeak tp tn vthr vbias vddl amp_hi ibias vdd vddl 0 peakdet", ["peakdet.sp"],
                           "Ibias vdd ibias 50u\nVbias vbias 0 1.07\nVthr vthr 0 1.22")
    controls = "\n".join(f"V{name} {name} 0 0" for name in
                          ["band0", "band1", "band2", "trim0", "trim1", "trim2", "trim3", "trim4"])
    own = side_admittance("Xvco tp tn vctrl vvar band0 band1 band2 trim0 trim1 trim2 trim3 trim4 ibias vbias "
                          "vdd vddl 0 vco", ["vco.sp"],
                          f"{controls}\nVctrl vctrl 0 0.6\nVvar vvar 0 1.3\nVbias vbias 0 1.07\nIbias vdd ibias 0")
    buffer = side_admittance("Xbuf tp tn outp outn ibias vdd 0 lo_buf\nCoutp outp 0 100f\nCoutn outn 0 100f",
                             ["lo_buf.sp"], "Ibias vdd ibias 50u", freq=CENTRE / 2, level=1.35)
    print("LOADS, ONE SIDE AT 10.7 GHZ")
    for name, (capacitance, resistance) in (("quad_div2", quad), ("presc23 cell 1", presc), ("peakdet", peak),
                                            ("vco, core off", own)):
        print(f"  {name:15s} {capacitance * 1e15:6.1f} fF  {resistance / 1e3:6.1f} kOhm")
    print("TANK LOADS AS SERIES PAIRS")
    for name, (capacitance, resistance), freq in (("presc23 cell 1", presc, CENTRE),
                                                  ("lo_buf at 5.35 GHz", buffer, CENTRE / 2)):
        quality = 2 * math.pi * freq * capacitance * resistance
        print(f"  {name:18s} {capacitance * 1e15:5.1f} fF || {resistance:7.0f} Ohm = "
              f"{capacitance * (1 + 1 / quality ** 2) * 1e15:5.1f} fF in series with {resistance / (1 + quality ** 2):6.1f} Ohm")

    # VARACTORS
    # The end sections are the widest, since each one tunes alone at its edge of the window.
    swings = {}
    print("VARACTORS")
    for width, coupling in sorted(set(VARACTOR_SECTIONS)):
        bias, cap = varactor_curve(width, coupling)
        swings[width] = cap.max() - cap.min()
        print(f"  section w={width}u l=0.5u behind {coupling}u cmim: {cap.min() * 1e15:.1f} to "
              f"{cap.max() * 1e15:.1f} fF over vgs {bias[0]:.2f} to {bias[-1]:.2f} V")
        slope = np.gradient(cap, bias)
        print(f"    steepest at vgs {bias[np.argmax(np.abs(slope))]:.2f} V")
    span = VARACTOR_TAPS[-1] - VARACTOR_TAPS[0]
    print(f"  taps {VARACTOR_TAPS[0]} to {VARACTOR_TAPS[-1]} V in steps of {span / (len(VARACTOR_TAPS) - 1):.3f} V")
    needed = 2 * BAND_WIDTH_SS / CENTRE * c_centre * WINDOW_TT / WINDOW_SS
    total = sum(swings[width] for width, _ in VARACTOR_SECTIONS)
    print(f"  {needed * 1e15:.0f} fF a side over the window for {BAND_WIDTH_SS / 1e6:.0f} MHz at ss_hot, "
          f"{len(VARACTOR_SECTIONS)} sections give about {0.75 * total * 1e15:.0f} fF")

    # CORE
    peak_current = 10e-3
    base, vbe = base_capacitance(CORE_NX, 2e-3)
    couple = cmim_value(5.8)
    k = couple / (couple + base)
    print("CORE")
    print(f"  npn13G2 Nx={CORE_NX}: {peak_current / CORE_NX * 1e3:.1f} mA an emitter at a {peak_current * 1e3:.0f} mA peak")
    print(f"  base {base * 1e15:.1f} fF at 2 mA (vbe {vbe:.3f} V), coupling {couple * 1e15:.1f} fF, k {k:.2f}")
    limit = VBIAS_BELOW_VDD / (1 + k)
    print(f"  base-collector limit A < (vdd - vbias) / (1 + k) = {limit:.3f} V at vbias = vdd - {VBIAS_BELOW_VDD} V")

    # TAIL CURRENT
    loads = [COIL_Q * reactance / 2, quad[1], presc[1], peak[1], own[1]]
    side_resistance = 1 / sum(1 / value for value in loads)
    drive = k * AMPLITUDE / VT
    fundamental = bessel_ratio(drive)
    tail = AMPLITUDE / (side_resistance * fundamental)
    lsb = TRIM_LSB_FINGERS * UNIT_FINGER_CURRENT
    fixed = FIXED_FINGERS * UNIT_FINGER_CURRENT
    print("TAIL CURRENT")
    print(f"  about {side_resistance:.0f} Ohm a side with the coil, the loads and the vco's own losses")
    print(f"  A = {AMPLITUDE} V at x = kA/VT = {drive:.1f} needs {tail * 1e3:.2f} mA")
    print(f"  DAC {fixed * 1e3:.2f} mA fixed plus 5 bits of {lsb * 1e6:.0f} uA: {fixed * 1e3:.2f} to "
          f"{(fixed + 31 * lsb) * 1e3:.3f} mA, {(fixed + 31 * lsb) * 1.5e3:.1f} mW at the top code")
    finger = mos_table("n", w=UNIT_FINGER_WIDTH, l=0.5e-6, vds=0.3)
    gm_id = lookup(finger, "id", UNIT_FINGER_CURRENT, "gm_id")
    vgs = lookup(finger, "id", UNIT_FINGER_CURRENT, "vgs")
    print(f"  unit finger {UNIT_FINGER_WIDTH * 1e6:.0f}u/0.5u at {UNIT_FINGER_CURRENT * 1e6:.1f} uA: gm/id {gm_id:.1f}, "
          f"vgs {vgs:.3f} V, vdsat near {2 / gm_id:.2f} V")
    for corner, temp, vddl in (("tt", 27, 1.2), ("ss", -40, 1.14), ("ss", 105, 1.14), ("ff", -40, 1.26)):
        tails, currents = tail_dac_current(corner, temp, vddl)
        low, working, high = (float(np.interp(volts, tails, currents)) * 1e3 for volts in (0.2, WORKING_TAIL, 0.45))
        print(f"  code 31 at {corner} {temp} C from {IBIAS * 1e6:.0f} uA: {low:.3f} mA at a 0.2 V tail, "
              f"{working:.3f} mA at {WORKING_TAIL} V, {high:.3f} mA at 0.45 V")

    # TAIL CAPACITOR
    bound = squegging_bound(c_centre, k, drive)
    side = round(cmim(bound / SQUEGGING_MARGIN))
    print("TAIL CAPACITOR")
    print(f"  bound 2 Ctank / (k (1 - 2 I1(x) / (x I0(x)))) = {bound * 1e12:.2f} pF at Ctank {c_centre * 1e15:.0f} fF")
    print(f"  cap_cmim {side} um square, {cmim_value(side) * 1e12:.2f} pF, margin {bound / cmim_value(side):.2f} "
          f"before the DAC's drain capacitance")
    dac = tail_dac_capacitance()
    print(f"  the DAC adds {dac * 1e12:.2f} pF at twice the tank frequency, margin "
          f"{bound / (cmim_value(side) + dac):.2f} with it")

    # PEAK DETECTOR
    follower, _ = base_capacitance(1, 5e-6)
    detector_coupling = cmim_value(3.6)
    c = detector_coupling / (detector_coupling + follower + 2e-15)
    ratio = c / (1 + k)
    print("PEAK DETECTOR")
    print(f"  follower base {follower * 1e15:.1f} fF, coupling {detector_coupling * 1e15:.1f} fF, c {c:.2f}")
    print(f"  ideal tap c / (1 + k) = {ratio:.2f}, drawn lower for the base-collector margin at -40 C")


if __name__ == "__main__":
    main()
