"""Charge pump sizes from gm/ID tables of the kit's devices."""

import math

import numpy as np

from sizing.tables import lookup, mos_table, vgs_for, width_for

BIAS = 50e-6
PUMP = 150e-6
STEP = 0.2 * PUMP
CODES = range(4)
SOURCE_FINGER = 3.6e-6
SINK_FINGER = 3.4e-6
TRIM_STEP = 0.6e-6
FIXED_SHARE = 0.8
HEADROOM = 0.17
SINK_VDS_LOSS = 0.07
TRIM_CURRENT = 30e-6
TRIM_GATE = 0.64
AMPLIFIER_TAIL = 1e-6
REPLICA_CAP = 2e-12
ZERO_RESISTOR = 36e3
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
    sink = width_for(n_mid, 16, FIXED_SHARE * PUMP)
    source = width_for(p_mid, 13, PUMP)
    print(f"fixed sinks, gm/id 16 at L 0.5 um: W {sink * 1e6:.1f} um for {FIXED_SHARE * PUMP * 1e6:.0f} uA")
    # The sinks copy the 0.34 V diode at about 0.2 V of VDS, which costs them SINK_VDS_LOSS.
    print(f"  widened for the low VDS: {sink * (1 + SINK_VDS_LOSS) * 1e6:.1f} um, a third of it in the replica")
    print(f"up sources, gm/id 13 at L 0.5 um: W {source * 1e6:.1f} um for {PUMP * 1e6:.0f} uA, "
          f"six times a {PUMP / 6 * 1e6:.0f} uA reference")

    # CASCODES
    n_cascode = width_for(n_short, 18, PUMP)
    p_cascode = width_for(p_short, 18, PUMP)
    print(f"sink cascode, gm/id 18 at L 0.13 um: W {n_cascode * 1e6:.1f} um, replica a third")
    print(f"up cascode, gm/id 18 at L 0.13 um: W {p_cascode * 1e6:.1f} um, replica a third")

    # CASCODE BIAS DIODES
    # Each diode sits at VGS of its cascode plus the VDS left to the source below it.
    vgs_n = vgs_for(n_short, PUMP / n_cascode) + HEADROOM
    vgs_p = vgs_for(p_short, PUMP / p_cascode) + HEADROOM
    n_diode = 15e-6 / density_at(n_long, vgs_n)
    p_diode = 12.5e-6 / density_at(p_long, vgs_p)
    print(f"sink cascode gate {vgs_n:.3f} V: diode W {n_diode * 1e6:.2f} um at L 1 um and 15 uA")
    print(f"up cascode gate vddl - {vgs_p:.3f} V: diode W {p_diode * 1e6:.2f} um at L 1 um and 12.5 uA")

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
    # two steps. A step is six source fingers against the five of the 25 uA reference, three sink
    # fingers of 0.8 of a step, and one trim finger. Each replica takes a third of every group.
    reference = PUMP / 6
    source_fingers = round(STEP / (reference / 5))
    sink_fingers = round(sink * (1 + SINK_VDS_LOSS) / SINK_FINGER * STEP / PUMP)
    print(f"one step of {STEP * 1e6:.0f} uA: {source_fingers} source fingers of {SOURCE_FINGER * 1e6:.1f} um, "
          f"{sink_fingers} sink fingers of {SINK_FINGER * 1e6:.1f} um, trim {TRIM_STEP * 1e6:.1f} um at L 2 um")
    for code in CODES:
        steps = 3 + code
        print(f"  code {code}: {steps * STEP * 1e6:.0f} uA, sources {steps * source_fingers * SOURCE_FINGER * 1e6:.1f} um, "
              f"sinks {steps * sink_fingers * SINK_FINGER * 1e6:.1f} um, trim {steps * TRIM_STEP * 1e6:.1f} um")


if __name__ == "__main__":
    main()
