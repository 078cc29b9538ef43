#!/usr/bin/env python3
"""Sizes of the CML to CMOS converter: coupled nmos pair, mirror load, inverters."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sizing.tables import lookup, mos_table  # noqa: E402

BIAS_CURRENT = 50e-6
TAIL_CURRENT = 150e-6
TAIL_DRAIN = 0.2
INPUT_SWING = 0.3           # per side from the last prescaler cell
DUTY = 8 / 31               # share of the feedback period that the last cell is high
GATE_CAPACITANCE = 10e-15   # pair gate with its wire
RPPD_SHEET = 256.7
RPPD_ENDS = 70.0


def rppd_length(resistance, width):
    return width * (resistance - RPPD_ENDS / width) / RPPD_SHEET


def main():
    short = mos_table("n", w=10e-6, l=0.13e-6, vds=0.4)
    long = mos_table("n", w=10e-6, l=0.5e-6, vds=0.3)
    pmos = mos_table("p", w=10e-6, l=0.13e-6, vds=0.5)

    # MIRROR
    strong = long["vgs"] > 0.3
    density = lookup({"gm_id": long["gm_id"][strong], "id_w": long["id_w"][strong]}, "gm_id", 12.0, "id_w")
    reference_vgs = lookup(long, "id_w", density, "vgs")
    print(f"mirror at gm/id 12: {density:.2f} A/m, reference {BIAS_CURRENT / density * 1e6:.1f} um, "
          f"tail {TAIL_CURRENT / density * 1e6:.1f} um, VGS {reference_vgs:.3f} V")

    # PAIR AND BIAS
    pair_width = 5e-6
    pair_density = TAIL_CURRENT / 2 / pair_width
    pair_vgs = lookup(short, "id_w", pair_density, "vgs")
    pair_gm_id = lookup(short, "id_w", pair_density, "gm_id")
    bias = TAIL_DRAIN + pair_vgs
    resistance = (bias - reference_vgs) / BIAS_CURRENT
    print(f"pair {pair_width * 1e6:.0f} um at {pair_density:.1f} A/m: VGS {pair_vgs:.3f} V, gm/id {pair_gm_id:.1f}")
    print(f"gate bias {bias:.3f} V, Rbias {resistance / 1e3:.1f} kOhm "
          f"(l = {rppd_length(resistance, 0.5):.1f} um at w = 0.5 um)")

    # COUPLING
    coupling = 96e-15
    passed = coupling / (coupling + GATE_CAPACITANCE)
    differential = 2 * INPUT_SWING * passed
    print(f"coupling {coupling * 1e15:.0f} fF passes {passed:.2f}; differential {differential:.3f} V peak to peak")
    print(f"after coupling the input spans {-DUTY * differential:.3f} to {(1 - DUTY) * differential:.3f} V "
          f"about zero, against full steering at {1.41 * 2 / pair_gm_id:.3f} V")

    # LOAD
    load_density = TAIL_CURRENT / 2 / 6e-6
    load_vsg = lookup(pmos, "id_w", load_density, "vgs")
    print(f"pmos load 6 um at {load_density:.1f} A/m: VSG {load_vsg:.3f} V, "
          f"pair VDS {1.14 - load_vsg - TAIL_DRAIN:.3f} V at 1.14 V")


if __name__ == "__main__":
    main()
