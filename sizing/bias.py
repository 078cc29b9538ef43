"""Sizes of the band-gap bias block: resistor lengths, the PTAT ratio and the mirror devices."""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sizing.tables import diode_vbe, header, lookup, mos_table, rppd_length, run_ngspice  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
BLOCK = ROOT / "blocks" / "bias.sp"

UNIT = 5e-6            # core branch and unit mirror current
CORE_WIDTH = 0.5       # rppd width of the core, as in most receiving blocks, since the TC depends on it
OUTPUT = 50e-6         # every ibias port
RATIO = 8              # emitter ratio of the core pair
VVAR = 1.30            # varactor bias
VREF = 1.00            # band-gap level that the vvar loop compares with
VAR_CURRENT = 10e-6    # vvar mirror current into its divider and the vco ladder
ERROR_TAIL = 20e-6     # four units, against the pair's noise
LADDER = 249e3         # vco varactor ladder, rppd
VBIAS_DROP = 0.40      # vdd - vbias
DROP_UNITS = 20        # unit sinks that pull the drop current
BASE_CURRENT = 2e-6    # core base current at the trimmed code, tt
THRESHOLD_RATIO = 0.39   # detector threshold: 0.38 left 149.1 mV at tt and 105 C with the extracted divider
THRESHOLD_TOTAL = 100e3
MID_TOTAL = 40e3
SWITCH = 75.0          # on resistance of the vdd divider switch
MID_SWITCH = 500.0     # on resistance of the vddl divider switch, contacts included
REFERENCE_UNITS = 10   # unit sources into Rref, low impedance for the filter's start
FILTER_RESISTANCE = 500e3  # quiet line, vco mirror gate
REFERENCE_FILTER = 2e6     # vr into the error pair
FILTERS = {"quiet line": (FILTER_RESISTANCE, 12e-12, 9), "vco mirror gate": (FILTER_RESISTANCE, 10e-12, 9),
           "reference": (REFERENCE_FILTER, 5e-12, 19)}  # resistance, capacitance, bends
TIMER_RESISTANCE = 250e3
TIMER_CONSTANT = 2.3e-6  # the bypass opens about half of it after en, once every line has settled
DROP_CAPACITANCE = 50e-12
DIVIDER_CAPACITANCE = 5e-12
CMIM_DENSITY = 1.5e-3  # cap_cmim, F/m2


def rppd_fit(width=0.5, corner="tt", temp=27):
    """Resistance of rppd of a width in um as a + b * leff, and the extra length of one bend."""
    deck = f"""rppd fit
{header(corner, temp)}
V1 n1 0 1
XR1 n1 0 0 rppd w={width}u l=10u b=0
V2 n2 0 1
XR2 n2 0 0 rppd w={width}u l=110u b=0
V3 n3 0 1
XR3 n3 0 0 rppd w={width}u l=10u b=9
.control
set num_threads=1
op
let r1 = -1/i(V1)
let r2 = -1/i(V2)
let r3 = -1/i(V3)
wrdata rppd.dat r1 r2 r3
.endc
.end
"""
    data = run_ngspice(deck, ["rppd.dat"])["rppd.dat"][0]
    r_short, r_long, r_bent = data[1], data[3], data[5]
    per_um = (r_long - r_short) / 100.0
    contact = r_short - 10.0 * per_um
    bend_um = (r_bent - contact - 100.0 * per_um) / per_um / 9
    return per_um, contact, bend_um


def length(resistance, per_um, contact, bend_um, bends=0):
    """Segment length l for a resistance with a number of bends (b segments plus one)."""
    total = (resistance - contact) / per_um - bends * bend_um
    return total / (bends + 1)


def vbe_table():
    """VBE of one emitter and of eight at the diode current, over temperature."""
    single = diode_vbe(1, UNIT / 2)
    ratio = diode_vbe(RATIO, UNIT / 2)
    return {temp: (single[temp], ratio[temp]) for temp in single}


def bias_sweep(r1_l, r2_l):
    """Output current and the band gap (unit current times R2) over temperature, on the block itself."""
    text = BLOCK.read_text()
    text = re.sub(rf"(XRptat b e8 gnd rppd w={CORE_WIDTH:g}u l=)[0-9.]+u", rf"\g<1>{r1_l:.1f}u", text)
    text = re.sub(rf"(XRctat[12] [ab] gnd gnd rppd w={CORE_WIDTH:g}u l=)[0-9.]+u", rf"\g<1>{r2_l:.1f}u", text)
    loads = "".join(f"Vload{k} o{k} 0 0.7\n" for k in range(1, 13))
    deck = f"""bias over temperature
{header("tt", 27)}
{text}
Vdd vdd 0 1.5
Vddl vddl 0 1.2
Xdut vddl o1 o2 o3 o4 o5 o6 o7 o8 o9 o10 o11 o12 vbias vvar vmid vthr vdd vddl 0 bias
{loads}
XRladder4 vvar tap4 0 rppd w=0.5u l=0.5u b=0
XRladder3 tap4 tap3 0 rppd w=0.5u l=65.3u b=0
XRladder2 tap3 tap2 0 rppd w=0.5u l=65.3u b=0
XRladder1 tap2 tap1 0 rppd w=0.5u l=65.3u b=0
XRladder0 tap1 tap0 0 rppd w=0.5u l=65.3u b=0
XRladder_bottom tap0 0 0 rppd w=0.5u l=225.9u b=0
Vtest test 0 1
XRtest test 0 0 rppd w={CORE_WIDTH:g}u l={r2_l:.1f}u b=9
.control
set num_threads=1
dc temp -40 105 5
let output = i(Vload1)
let bandgap = output / {OUTPUT / UNIT:.0f} / -i(Vtest)
wrdata sweep.dat output bandgap v(vvar) v(xdut.vr)
.endc
.end
"""
    data = run_ngspice(deck, ["sweep.dat"])["sweep.dat"]
    return data[:, 0], data[:, 1], data[:, 3], data[:, 5], data[:, 7]


def vbias_drop(corner="tt", temp=27, vdd=1.5, vddl=1.2):
    """vdd - vbias and the drop current of the block itself, with the core's base current as a sink."""
    loads = "".join(f"Vload{k} o{k} 0 0.7\n" for k in range(1, 13))
    deck = f"""vbias drop
{header(corner, temp)}
.include {BLOCK}
Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}
Xdut vddl o1 o2 o3 o4 o5 o6 o7 o8 o9 o10 o11 o12 vbias vvar vmid vthr vdd vddl 0 bias
{loads}
Ibase vbias 0 {BASE_CURRENT}
.control
set num_threads=1
op
let drop = {vdd} - v(vbias)
wrdata drop.dat drop
.endc
.end
"""
    return float(run_ngspice(deck, ["drop.dat"])["drop.dat"][0, 1])


def main():
    per_um, contact, bend_um = rppd_fit()
    print(f"rppd at w = 0.5 um: {per_um:.1f} ohm/um, {contact:.0f} ohm of contacts, {bend_um:.3f} um per bend")

    # BAND-GAP CORE
    vbe = vbe_table()
    delta = {temp: single - ratio for temp, (single, ratio) in vbe.items()}
    slope_vbe = (vbe[105][0] - vbe[-40][0]) / 145
    slope_delta = (delta[105] - delta[-40]) / 145
    ptat_ratio = -slope_vbe / slope_delta
    bandgap = vbe[27][0] + ptat_ratio * delta[27]
    r2 = bandgap / UNIT
    core_um, core_contact, core_bend = rppd_fit(CORE_WIDTH)
    print(f"VBE at {UNIT / 2 * 1e6:.1f} uA: {vbe[27][0]:.4f} V, {slope_vbe * 1e3:.3f} mV/K; "
          f"VT ln {RATIO} = {delta[27] * 1e3:.2f} mV, {slope_delta * 1e3:.4f} mV/K")
    print(f"first-order R2/R1 = {ptat_ratio:.2f}, band gap {bandgap:.3f} V, R2 = {r2 / 1e3:.1f} kOhm for {UNIT * 1e6:.0f} uA")
    r2_l = length(r2, core_um, core_contact, core_bend, bends=9)
    print(f"R2: l = {r2_l:.1f} um, b = 9, w = {CORE_WIDTH:g} um")

    # The amplifier's deliberate offset adds to VT ln 8, so R1 is fitted on the block for the flattest band gap.
    r1_trial = length(r2 / ptat_ratio, core_um, core_contact, core_bend, bends=1)
    trials = [r1_trial, 1.15 * r1_trial]
    slopes = []
    for r1_l in trials:
        temps, current, bandgap, vvar, vr = bias_sweep(r1_l, r2_l)
        slope = np.polyfit(temps, bandgap, 1)[0]
        slopes.append(slope)
        print(f"R1 l = {r1_l:.1f} um: band gap {bandgap[13]:.4f} V at 25 C, {slope * 1e6:+.1f} uV/K")
    # two secant steps on the conductance of R1, to which the slope is nearly linear
    conductances = [1 / (core_contact + core_um * (2 * l + core_bend)) for l in trials]
    for _ in range(2):
        flat = conductances[-2] - slopes[-2] * (conductances[-1] - conductances[-2]) / (slopes[-1] - slopes[-2])
        r1_l = length(1 / flat, core_um, core_contact, core_bend, bends=1)
        temps, current, bandgap, vvar, vr = bias_sweep(r1_l, r2_l)
        conductances.append(flat)
        slopes.append(np.polyfit(temps, bandgap, 1)[0])
        print(f"R1 l = {r1_l:.1f} um: band gap {bandgap[13]:.4f} V at 25 C, {slopes[-1] * 1e6:+.1f} uV/K")

    # scale both resistors to land the outputs on 50 uA
    temps, current, bandgap, vvar, vr = bias_sweep(r1_l, r2_l)
    scale = current[13] / OUTPUT
    r1_l = length((core_contact + core_um * (2 * r1_l + core_bend)) * scale, core_um, core_contact, core_bend, bends=1)
    r2_l = length((core_contact + core_um * (10 * r2_l + 9 * core_bend)) * scale, core_um, core_contact, core_bend, bends=9)
    temps, current, bandgap, vvar, vr = bias_sweep(r1_l, r2_l)
    print(f"R1: l = {r1_l:.1f} um, b = 1, R2: l = {r2_l:.1f} um, b = 9, both w = {CORE_WIDTH:g} um, for zero slope and {OUTPUT * 1e6:.0f} uA")
    print(f"check: band gap {bandgap[13]:.4f} V, spread {np.ptp(bandgap) * 1e3:.2f} mV, "
          f"output {current[13] * 1e6:.2f} uA at 25 C, {np.ptp(current) / np.mean(current) * 100:.1f}% over "
          f"temperature, vvar {vvar[13]:.3f} V")

    # MIRRORS
    pmos = mos_table("p", w=1e-6, l=1e-6, vds=0.6)
    vsg = lookup(pmos, "id", UNIT, "vgs")
    gm_id = lookup(pmos, "id", UNIT, "gm_id")
    print(f"unit pmos 1/1 um at {UNIT * 1e6:.0f} uA: VSG {vsg:.3f} V, gm/id {gm_id:.1f}; "
          f"outputs are {OUTPUT / UNIT:.0f} units")
    wide = mos_table("p", w=2e-6, l=1e-6, vds=0.3)
    print(f"vddl outputs use 2/1 um fingers for headroom: VSG {lookup(wide, 'id', UNIT, 'vgs'):.3f} V; "
          f"their diode is drawn 3.5% wider, the excess of the vddl outputs at tt in the start-up bench")
    weak = mos_table("p", w=1e-6, l=1e-6, vds=0.15)
    print(f"vvar pmos at 0.25 A/m: gm/id {lookup(weak, 'id', UNIT / 2 / 10, 'gm_id'):.1f}, "
          f"VSG {lookup(weak, 'id', UNIT / 2 / 10, 'vgs'):.3f} V")
    nmos = mos_table("n", w=1e-6, l=2e-6, vds=0.5)
    print(f"core amplifier nmos 8/2 um at {UNIT / 2 * 1e6:.1f} uA: gm/id {lookup(nmos, 'id', UNIT / 2 / 8, 'gm_id'):.1f}")

    # VOLTAGE OUTPUTS
    # the reference source runs at another drain voltage than the core, so the block's own vr sets Rref
    drawn = float(re.search(r"XRref vr gnd gnd rppd w=0.5u l=([0-9.]+)u b=0", BLOCK.read_text()).group(1))
    reference = (contact + per_um * drawn) * VREF / vr[13]
    print(f"vr {vr[13]:.4f} V with Rref l = {drawn} um from {REFERENCE_UNITS} units")
    divider = 1 / (VAR_CURRENT / VVAR - 1 / LADDER)
    bottom = divider * VREF / VVAR
    top = divider - bottom
    print(f"Rref = {reference / 1e3:.2f} kOhm for {VREF} V: l = {length(reference, per_um, contact, bend_um):.1f} um, b = 0")
    print(f"vvar divider {divider / 1e3:.0f} kOhm beside the {LADDER / 1e3:.0f} kOhm ladder: top {top / 1e3:.1f} kOhm "
          f"l = {length(top, per_um, contact, bend_um, 4):.1f} um, bottom {bottom / 1e3:.1f} kOhm "
          f"l = {length(bottom, per_um, contact, bend_um, 4):.1f} um, b = 4")
    # one side of the pair moves by gm/2 per volt, and the output mirror copies it one to one
    side = ERROR_TAIL / 2
    pair_gm = lookup(nmos, "id", UNIT / 2 / 8, "gm_id") * side
    print(f"error pair nmos 32/2 um at {side * 1e6:.1f} uA: gm/id {pair_gm / side:.1f}")
    loop = VAR_CURRENT / side * pair_gm / 2 * (1 / (1 / divider + 1 / LADDER)) * VREF / VVAR
    print(f"vvar loop gain about {loop:.0f}")
    # The sink and the base current leave vbias, and the threshold divider lies beside the drop.
    drop_current = DROP_UNITS * UNIT + BASE_CURRENT
    beside = 1 / (drop_current / (VBIAS_DROP - drop_current * SWITCH) - 1 / THRESHOLD_TOTAL)
    print(f"Rdrop = {beside / 1e3:.2f} kOhm for vdd - vbias = {VBIAS_DROP} V at {drop_current * 1e6:.0f} uA: "
          f"l = {rppd_length(beside, 2e-6) * 1e6:.1f} um at w = 2 um")
    drawn_drop = float(re.search(r"XRdrop topv vbias gnd rppd w=2u l=([0-9.]+)u", BLOCK.read_text()).group(1))
    print(f"drawn l = {drawn_drop} um, shorter because the sinks run at a higher drain voltage than their diode: "
          f"vdd - vbias = {vbias_drop():.3f} V on the block at tt")
    lower = THRESHOLD_RATIO * THRESHOLD_TOTAL
    upper = THRESHOLD_TOTAL - lower - SWITCH
    print(f"Rthr: upper {upper / 1e3:.1f} kOhm l = {length(upper, per_um, contact, bend_um, bends=1):.1f} um b = 1, "
          f"lower {lower / 1e3:.1f} kOhm l = {length(lower, per_um, contact, bend_um):.1f} um")
    half = MID_TOTAL / 2
    print(f"Rmid: {half / 1e3:.1f} kOhm each, l = {length(half, per_um, contact, bend_um):.1f} um below, "
          f"{length(half - MID_SWITCH, per_um, contact, bend_um):.1f} um above the switch, source {half / 2e3:.1f} kOhm")

    # FILTERS
    # Each filter is bypassed until the timer trips, so its time constant is free of the start wait.
    for name, (resistance, capacitance, bends) in FILTERS.items():
        side = np.sqrt(capacitance / CMIM_DENSITY)
        print(f"{name}: {resistance / 1e3:.0f} kOhm l = {length(resistance, per_um, contact, bend_um, bends):.1f} um b = {bends}, "
              f"{capacitance * 1e12:.0f} pF {side * 1e6:.1f} um square, corner {1 / (2 * np.pi * resistance * capacitance) / 1e3:.1f} kHz")
    timer_cap = TIMER_CONSTANT / TIMER_RESISTANCE
    print(f"timer: {TIMER_RESISTANCE / 1e3:.0f} kOhm l = {length(TIMER_RESISTANCE, per_um, contact, bend_um, 9):.1f} um b = 9, "
          f"{timer_cap * 1e12:.1f} pF {np.sqrt(timer_cap / CMIM_DENSITY) * 1e6:.1f} um square, time constant "
          f"{TIMER_CONSTANT * 1e6:.1f} us; its inverter trips under half of vdd, 1.1 us after en at tt in the start-up bench")
    drop = VBIAS_DROP / (DROP_UNITS * UNIT + BASE_CURRENT)
    print(f"Cdrop {DROP_CAPACITANCE * 1e12:.0f} pF: {np.sqrt(DROP_CAPACITANCE / CMIM_DENSITY) * 1e6:.1f} um square, "
          f"corner {1 / (2 * np.pi * drop * DROP_CAPACITANCE) / 1e6:.2f} MHz with {drop / 1e3:.2f} kOhm")
    print(f"Cvartop {DIVIDER_CAPACITANCE * 1e12:.0f} pF: {np.sqrt(DIVIDER_CAPACITANCE / CMIM_DENSITY) * 1e6:.1f} um square, "
          f"divider zero {1 / (2 * np.pi * (top * bottom / (top + bottom)) * DIVIDER_CAPACITANCE) / 1e3:.0f} kHz")


if __name__ == "__main__":
    main()
