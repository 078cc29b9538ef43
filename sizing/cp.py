"""Charge pump sizes from gm/ID tables of the kit's devices at ss and 105 C."""

import math

import numpy as np

from sizing.tables import header, lookup, mos_table, run_ngspice, vgs_for

CORNER = "ss"
TEMP = 105
VDDL = 1.14
WINDOW = 0.3
PUMP = 150e-6
STEP = 0.2 * PUMP
CODE_ONE = 120e-6
CODES = range(4)
REFERENCE = 50e-6
SOURCE_FINGER = 14.4e-6
SOURCE_FINGERS_PER_STEP = 6
SINK_FINGER = 7e-6
SINK_FINGERS_PER_STEP = 3
FIXED_SHARE = 0.7
SOURCE_CASCODE = 60e-6
SINK_CASCODE = 48e-6
SWITCH_DROP = 0.04
KNEE = 0.95
GATE_CURRENT = 14e-6
DIODE_LENGTH = 1e-6
TRIM_CURRENT = 0.3 * CODE_ONE
TRIM_GATE = 0.64
AMPLIFIER_TAIL = 1e-6
REPLICA_CAP = 2e-12
ZERO_RESISTOR = 36e3
FOLLOWER_TAIL = 75e-6
DUMP_CAP = 0.5e-12
SHEET = 260.0
CMIM = 1.5e-3


def density_at(table, vgs):
    valid = table["id"] > 1e-12
    return float(np.interp(vgs, table["vgs"][valid], table["id_w"][valid]))


def gm_id_at(table, vgs):
    return lookup({"v": table["vgs"], "g": table["gm_id"]}, "v", vgs, "g")


def knee(kind, length, density, share=KNEE):
    """Drain voltage where the current reaches share of its saturation line, at a current per width."""
    table = mos_table(kind, l=length, vds=0.3, corner=CORNER, temp=TEMP)
    vgs = vgs_for(table, density)
    sign = 1 if kind == "n" else -1
    device = "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"
    deck = f"""output characteristic
{header(CORNER, TEMP)}
Vd d 0 0
Vg g 0 {sign * vgs}
XM d g 0 0 {device} w=1u l={length} ng=1
.control
set num_threads=1
dc Vd 0 {sign * 0.45} {sign * 0.005}
let id = {-sign}*i(Vd)
wrdata knee.dat id
.endc
.end
"""
    data = run_ngspice(deck, ["knee.dat"])["knee.dat"]
    vds, current = np.abs(data[:, 0]), data[:, 1]
    saturated = vds >= 0.3
    slope, offset = np.polyfit(vds[saturated], current[saturated], 1)
    inside = np.nonzero(current >= share * (slope * vds + offset))[0]
    return float(vds[inside[0]]), vgs, gm_id_at(table, vgs)


def diode_width(kind, vgs, current):
    table = mos_table(kind, l=DIODE_LENGTH, vds=0.6, corner=CORNER, temp=TEMP)
    return current / density_at(table, vgs)


def main():
    print(f"all sizes at {CORNER}, {TEMP} C, vddl {VDDL} V, window {WINDOW} to {VDDL - WINDOW:.2f} V")

    # FINGERS
    # The cascodes pin the fingers' drains, so the fingers may be wide and their drain area is free.
    source_density = STEP / (SOURCE_FINGERS_PER_STEP * SOURCE_FINGER)
    sink_density = FIXED_SHARE * STEP / (SINK_FINGERS_PER_STEP * SINK_FINGER)
    source_knee, source_vgs, source_gm = knee("p", 0.5e-6, source_density)
    sink_knee, sink_vgs, sink_gm = knee("n", 0.5e-6, sink_density)
    print(f"source fingers {SOURCE_FINGER * 1e6:.1f} um at L 0.5 um, {SOURCE_FINGERS_PER_STEP} a step: "
          f"gm/id {source_gm:.1f}, VSG {source_vgs:.3f} V, knee {source_knee:.3f} V")
    print(f"sink fingers {SINK_FINGER * 1e6:.1f} um at L 0.5 um, {SINK_FINGERS_PER_STEP} a step: "
          f"gm/id {sink_gm:.1f}, VGS {sink_vgs:.3f} V, knee {sink_knee:.3f} V")
    print(f"references of {REFERENCE * 1e6:.0f} uA: {REFERENCE / source_density * 1e6:.0f} um of source fingers, "
          f"{REFERENCE / sink_density * 1e6:.0f} um of sink fingers")

    # CASCODES
    source_cascode = knee("p", 0.13e-6, CODE_ONE / SOURCE_CASCODE)
    sink_cascode = knee("n", 0.13e-6, CODE_ONE / SINK_CASCODE)
    for name, width, (cascode_knee, vgs, gm) in (("source", SOURCE_CASCODE, source_cascode),
                                                 ("sink", SINK_CASCODE, sink_cascode)):
        print(f"{name} cascode {width * 1e6:.0f} um at L 0.13 um for {CODE_ONE * 1e6:.0f} uA: "
              f"gm/id {gm:.1f}, VGS {vgs:.3f} V, knee {cascode_knee:.3f} V")

    # HEADROOM
    # Anything past 0.3 V comes out of the cascode, which then runs in triode at the window's end.
    for name, finger, cascode in (("top (source)", source_knee, source_cascode[0]),
                                  ("bottom (sink)", sink_knee, sink_cascode[0])):
        stack = finger + cascode + SWITCH_DROP
        print(f"{name}: finger {finger:.3f} + cascode {cascode:.3f} + switch {SWITCH_DROP:.3f} = "
              f"{stack:.3f} V against {WINDOW} V, cascode short by {max(stack - WINDOW, 0) * 1e3:.0f} mV")

    # CASCODE GATES
    # Each gate sits one cascode VGS above the finger's knee, from a long diode in strong inversion.
    # The body effect is not in the tables. In the pump at ss_hot pcas sits at vddl - 0.66 V, and
    # ncas at 0.71 V from a 0.8 um diode, which gives the sink fingers more room at vctrl 0.3 V.
    pcas = source_knee + source_cascode[1]
    ncas = sink_knee + sink_cascode[1]
    pdiode = diode_width("p", pcas, GATE_CURRENT)
    ndiode = diode_width("n", ncas, GATE_CURRENT)
    print(f"pcas at vddl - {pcas:.3f} V: pmos diode W {pdiode * 1e6:.1f} um at L 1 um for {GATE_CURRENT * 1e6:.0f} uA")
    print(f"ncas at {ncas:.3f} V: nmos diode W {ndiode * 1e6:.2f} um at L 1 um for {GATE_CURRENT * 1e6:.0f} uA")

    # TRIM SINK
    # The amplifier's output swings about 0.55 to 0.73 V over the window, so the trim is centred there.
    n_trim = mos_table("n", l=2e-6, vds=0.2, corner=CORNER, temp=TEMP)
    trim_width = TRIM_CURRENT / density_at(n_trim, TRIM_GATE)
    gm_trim = gm_id_at(n_trim, TRIM_GATE) * TRIM_CURRENT * 4 / 3
    print(f"trim sink: W {trim_width * 1e6:.2f} um at L 2 um for {TRIM_CURRENT * 1e6:.0f} uA at {TRIM_GATE} V, "
          f"{gm_trim * 1e6:.0f} uS with the replica's third")

    # REPLICA LOOP
    gm_amplifier = 2 * 20 * AMPLIFIER_TAIL / 2
    crossover = gm_amplifier * ZERO_RESISTOR * gm_trim / REPLICA_CAP
    zero_cap = 4 / (crossover * ZERO_RESISTOR)
    print(f"replica loop crossover {crossover / 2 / math.pi / 1e6:.1f} MHz, zero capacitor "
          f"{zero_cap * 1e12:.2f} pF (cmim {math.sqrt(zero_cap / CMIM) * 1e6:.0f} um square), "
          f"zero resistor rppd L {ZERO_RESISTOR / SHEET * 0.5:.0f} um at W 0.5 um")

    # DUMP FOLLOWER
    print(f"dump follower tails {FOLLOWER_TAIL * 1e6:.0f} uA: nmos W {FOLLOWER_TAIL / sink_density * 1e6:.0f} um, "
          f"pmos W {FOLLOWER_TAIL / source_density * 1e6:.0f} um; dump node {DUMP_CAP * 1e12:.1f} pF, "
          f"slew {FOLLOWER_TAIL / DUMP_CAP * 1e-6:.0f} mV/ns")

    # CURRENT STEP
    for code in CODES:
        steps = 3 + code
        print(f"  code {code}: {steps * STEP * 1e6:.0f} uA, sources "
              f"{steps * SOURCE_FINGERS_PER_STEP * SOURCE_FINGER * 1e6:.1f} um, sinks "
              f"{steps * SINK_FINGERS_PER_STEP * SINK_FINGER * 1e6:.0f} um, cascode density "
              f"{steps * STEP / SOURCE_CASCODE:.1f} and {steps * STEP / SINK_CASCODE:.1f} A/m")


if __name__ == "__main__":
    main()
