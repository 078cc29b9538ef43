"""Charge pump sizes from gm/ID tables of the kit's devices."""

import math

import numpy as np

from sizing.tables import lookup, mos_table, vgs_for, width_for

BIAS = 50e-6
PUMP = 150e-6
STEP = 0.2 * PUMP
CODES = range(4)
SOURCE_FINGER = 3.6e-6
REFERENCE = 50e-6
REFERENCE_FINGERS = 10
FIXED_SHARE = 0.7
SINK_FINGER = 3.4e-6 * FIXED_SHARE / 0.8
TRIM_STEP = 0.9e-6
SWITCH_DROP = 4e-3
TRIM_CURRENT = 0.3 * 120e-6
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


def main():
    n_short = mos_table("n", l=0.13e-6, vds=0.3)
    n_mid = mos_table("n", l=0.5e-6, vds=0.3)
    n_long = mos_table("n", l=1e-6, vds=0.3)
    n_trim = mos_table("n", l=1e-6, vds=0.2)
    p_short = mos_table("p", l=0.13e-6, vds=0.3)
    p_mid = mos_table("p", l=0.5e-6, vds=0.3)
    p_long = mos_table("p", l=1e-6, vds=0.3)

    # CURRENT SOURCES
    # No cascodes, so the sink keeps its current down to 0.3 V at the output.
    sink = width_for(n_mid, 16, FIXED_SHARE * 120e-6)
    source = width_for(p_mid, 13, PUMP)
    print(f"fixed sinks, gm/id 16 at L 0.5 um: W {sink * 1e6:.1f} um for {FIXED_SHARE * 120:.0f} uA at code 1, "
          "a third of it in the replica")
    print(f"up sources, gm/id 13 at L 0.5 um: W {source * 1e6:.1f} um for {PUMP * 1e6:.0f} uA, "
          f"{REFERENCE_FINGERS} fingers of the {REFERENCE * 1e6:.0f} uA reference")

    # HEADER AND FOOTER
    # Each is a switch in triode for SWITCH_DROP at the code 1 current.
    on_resistance = SWITCH_DROP / 120e-6
    n_triode = mos_table("n", l=0.13e-6, vds=SWITCH_DROP)
    p_triode = mos_table("p", l=0.13e-6, vds=SWITCH_DROP)
    n_switch = 120e-6 / density_at(n_triode, 1.2)
    p_switch = 120e-6 / density_at(p_triode, 1.2)
    print(f"footer and header for {SWITCH_DROP * 1e3:.0f} mV at 120 uA ({on_resistance:.0f} Ohm): "
          f"nmos W {n_switch * 1e6:.0f} um, pmos W {p_switch * 1e6:.0f} um at L 0.13 um")

    # DUMP FOLLOWER
    follower_n = width_for(n_mid, 16, FOLLOWER_TAIL)
    follower_p = width_for(p_mid, 13, FOLLOWER_TAIL)
    slew = FOLLOWER_TAIL / DUMP_CAP
    print(f"dump follower tails {FOLLOWER_TAIL * 1e6:.0f} uA each: nmos W {follower_n * 1e6:.1f} um, "
          f"pmos W {follower_p * 1e6:.1f} um at L 0.5 um")
    print(f"dump node {DUMP_CAP * 1e12:.1f} pF (cmim {math.sqrt(DUMP_CAP / CMIM) * 1e6:.2f} um square), "
          f"slew {slew * 1e-6:.0f} mV/ns")

    # TRIM SINK
    # The amplifier's output swings from about 0.55 V (vctrl at the top of the window) to about
    # 0.73 V (vctrl at 0.3 V), so the trim sink is centred at TRIM_GATE.
    # Its drain is the sink's tail node, near 0.2 V.
    trim_density = density_at(n_trim, TRIM_GATE)
    trim_width = TRIM_CURRENT / trim_density
    gm_id = lookup({"v": n_trim["vgs"], "g": n_trim["gm_id"]}, "v", TRIM_GATE, "g")
    gm_trim = gm_id * TRIM_CURRENT * 4 / 3
    print(f"trim sink: W {trim_width * 1e6:.2f} um at L 1 um for {TRIM_CURRENT * 1e6:.0f} uA at "
          f"{TRIM_GATE} V, gm/id {gm_id:.1f}, {gm_trim * 1e6:.0f} uS with the replica's third")

    # REPLICA LOOP
    # The replica node integrates, so the amplifier's output needs a zero below the crossover.
    gm_amplifier = 2 * 20 * AMPLIFIER_TAIL / 2  # two halves, gm/id 20 at half the tail each
    crossover = gm_amplifier * ZERO_RESISTOR * gm_trim / REPLICA_CAP
    zero_cap = 4 / (crossover * ZERO_RESISTOR)
    print(f"amplifier {gm_amplifier * 1e6:.0f} uS from two 1 uA tails, replica node {REPLICA_CAP * 1e12:.0f} pF")
    print(f"zero resistor {ZERO_RESISTOR / 1e3:.0f} kOhm (rppd L {ZERO_RESISTOR / SHEET * 0.5:.0f} um at W 0.5 um)")
    print(f"crossover {crossover / 2 / math.pi / 1e6:.1f} MHz, zero capacitor {zero_cap * 1e12:.2f} pF "
          f"(cmim {math.sqrt(zero_cap / CMIM) * 1e6:.0f} um square), zero at "
          f"{1 / (2 * math.pi * ZERO_RESISTOR * zero_cap) / 1e6:.1f} MHz")
    error = crossover * 550e-12
    print(f"current drift over 550 ps with one side on alone: {error * 100:.1f}% of Icp")

    # CURRENT STEP
    # 150 uA times 0.6 + 0.2 code is three fixed steps of 30 uA and two switched groups of one and
    # two steps. A step is six source fingers against the ten of the 50 uA reference, three sink
    # fingers of 0.7 of a step, and one trim finger for the other 0.3. Each replica takes a third of
    # every group.
    source_fingers = round(STEP / (REFERENCE / REFERENCE_FINGERS))
    sink_fingers = 3
    print(f"one step of {STEP * 1e6:.0f} uA: {source_fingers} source fingers of {SOURCE_FINGER * 1e6:.1f} um, "
          f"{sink_fingers} sink fingers of {SINK_FINGER * 1e6:.3f} um, trim {TRIM_STEP * 1e6:.1f} um at L 2 um")
    for code in CODES:
        steps = 3 + code
        print(f"  code {code}: {steps * STEP * 1e6:.0f} uA, sources {steps * source_fingers * SOURCE_FINGER * 1e6:.1f} um, "
              f"sinks {steps * sink_fingers * SINK_FINGER * 1e6:.3f} um, trim {steps * TRIM_STEP * 1e6:.1f} um")

if __name__ == "__main__":
    main()
