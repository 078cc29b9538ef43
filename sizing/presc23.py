#!/usr/bin/env python3
"""Sizes of the divide-by-2/3 cell and the tails of the four-cell chain."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.divider import division_ratio  # noqa: E402
from measure.wave import MeasureError  # noqa: E402
from sizing.tables import header, lookup, mos_table, npn_table, run_ngspice  # noqa: E402

SWING = 0.3                 # per side, 12 thermal voltages against the gate reference
BIAS_CURRENT = 50e-6
TAIL_DRAIN = 0.25           # left to the tail at typical
CLOCK_DENSITY = 60.0        # A/m per clock device when balanced
RPPD_SHEET = 256.7          # Ohm per um of length at w = 1 um, from an op run
RPPD_ENDS = 70.0            # Ohm of both heads at w = 1 um
CORNERS = {"tt": (27, 1.5, 1.2), "ss": (105, 1.425, 1.14), "ff": (-40, 1.575, 1.26)}

# Tail and highest clock of each cell. Cells 2 to 4 are clocked by CML
# outputs, 0.15 V a side around vdd - 0.15 V. These runs tie modin to gnd, so
# the modulus timing between cells shows only on the chain in the presc bench.
CHAIN = {1: (600e-6, 11.45e9, 0.25, 0.0), 2: (300e-6, 5.73e9, 0.15, 0.15),
         3: (150e-6, 2.86e9, 0.15, 0.15), 4: (100e-6, 1.43e9, 0.15, 0.15)}
MARGIN = 1.15               # clock above the highest it must divide
CYCLE_LOAD = 1.3            # modulus and swallow latches, whose outputs drive single-ended gates


def rppd_length(resistance, width):
    """Length in um of an rppd of the given width in um."""
    return width * (resistance - RPPD_ENDS / width) / RPPD_SHEET


def raised_source_vgs(density, source, width=10e-6, length=0.13e-6):
    """VGS of an nmos carrying density A/m with its source raised above the bulk."""
    deck = f"""raised source
{header()}
Vs s 0 {source}
Id 0 g {density * width}
XM g g s 0 sg13_lv_nmos w={width} l={length} ng=1
.control
set num_threads=1
op
let vgs = v(g) - v(s)
wrdata raised.dat vgs
.endc
.end
"""
    return float(run_ngspice(deck, ["raised.dat"])["raised.dat"][0, 1])


def tail_copy_ratio(drain=TAIL_DRAIN):
    """Current of one 2.25 um tail finger at the tail drain voltage over half the 50 uA reference."""
    deck = f"""tail copy
{header()}
Ib 0 nbias {BIAS_CURRENT}
XMref nbias nbias 0 0 sg13_lv_nmos w=4.5u l=0.5u ng=2
Vd d 0 {drain}
XMtail d nbias 0 0 sg13_lv_nmos w=2.25u l=0.5u ng=1
.control
set num_threads=1
op
let copy = -i(Vd)
wrdata copy.dat copy
.endc
.end
"""
    return float(run_ngspice(deck, ["copy.dat"])["copy.dat"][0, 1]) / (BIAS_CURRENT / 2)


def cell_ratio(itail, frequency, amplitude, drop, corner, program=1):
    """Division ratio of one presc23 cell with its modulus input active."""
    temp, vdd, vddl = CORNERS[corner]
    step = 1 / (50 * frequency)
    block = Path(__file__).resolve().parents[1] / "blocks" / "presc23.sp"
    deck = f"""one cell
{header(corner, temp)}
.include {block}
Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}
Vp p 0 {program * vddl}
Vsp sp 0 dc {vdd - drop} sin({vdd - drop} {amplitude} {frequency})
Vsn sn 0 dc {vdd - drop} sin({vdd - drop} {-amplitude} {frequency})
Rsp sp ckp 50
Rsn sn ckn 50
Ib vdd ib {BIAS_CURRENT}
X1 ckp ckn fop fon 0 modout p ib vdd vddl 0 presc23 itail={itail}
XCload_p fop load_p cap_cmim w=9u l=9u
XCload_n fon load_n cap_cmim w=9u l=9u
Cload_p load_p 0 20f
Cload_n load_n 0 20f
Rload_p load_p 0 20k
Rload_n load_n 0 20k
.control
set num_threads=1
tran {step} {30 / frequency} 0 {step}
wrdata cell.dat v(ckp)-v(ckn) v(fop)-v(fon)
.endc
.end
"""
    data = run_ngspice(deck, ["cell.dat"])["cell.dat"]
    try:
        return division_ratio(data[:, 0], data[:, 1], data[:, 3], skip=10 / frequency)
    except MeasureError as error:
        return str(error)


def main():
    short = mos_table("n", w=10e-6, l=0.13e-6, vds=0.3)
    long = mos_table("n", w=10e-6, l=0.5e-6, vds=0.25)
    npn = npn_table(vce=0.6)
    npn_cold = npn_table(vce=0.6, corner="ss", temp=-40)

    # TAIL MIRROR
    strong = long["vgs"] > 0.3
    tail_density = lookup({"gm_id": long["gm_id"][strong], "id_w": long["id_w"][strong]}, "gm_id", 10.0, "id_w")
    reference_vgs = lookup(long, "id_w", tail_density, "vgs")
    ratio = tail_copy_ratio()
    print(f"tail at gm/id 10, L 0.5 um: {tail_density:.1f} A/m, reference {BIAS_CURRENT / tail_density * 1e6:.2f} um "
          f"at VGS {reference_vgs:.3f} V")
    print(f"a 2.25 um finger at {TAIL_DRAIN} V drain copies {ratio:.3f} of 25 uA, "
          f"so loads of {SWING / ratio:.3f} V over itail give {SWING} V")

    # CLOCK PAIR AND ITS BIAS
    clock_vgs = lookup(short, "id_w", CLOCK_DENSITY, "vgs")
    clock_gm_id = lookup(short, "id_w", CLOCK_DENSITY, "gm_id")
    raised_vgs = raised_source_vgs(CLOCK_DENSITY, TAIL_DRAIN)
    clock_bias = TAIL_DRAIN + raised_vgs
    bias_resistance = (clock_bias - reference_vgs) / BIAS_CURRENT
    print(f"clock device at {CLOCK_DENSITY:.0f} A/m: VGS {clock_vgs:.3f} V, gm/id {clock_gm_id:.1f}, "
          f"width itail/{2 * CLOCK_DENSITY:.0f}; with the source at {TAIL_DRAIN} V: VGS {raised_vgs:.3f} V")
    print(f"clock bias {clock_bias:.3f} V, Rbias {bias_resistance / 1e3:.1f} kOhm "
          f"(l = {rppd_length(bias_resistance, 0.5):.1f} um at w = 0.5 um)")

    # HEADROOM
    for name, table, vdd in (("tt", npn, 1.5), ("ss -40 C", npn_cold, 1.425)):
        vbe = lookup(table, "ic", 600e-6, "vbe")
        emitter = vdd - vbe
        print(f"{name}: VBE {vbe:.3f} V at 0.6 mA, emitter node {emitter:.3f} V, "
              f"clock VDS {emitter - TAIL_DRAIN:.3f} V at the typical tail drain")

    # LOADS, POWER AND SPEED
    total = BIAS_CURRENT * len(CHAIN)
    for cell, (tail, clock, amplitude, drop) in CHAIN.items():
        load = SWING / ratio / tail
        total += 4 * tail
        speed = {corner: cell_ratio(tail, MARGIN * clock, amplitude, drop, corner) for corner in ("ss", "ff")}
        print(f"cell {cell}: itail {tail * 1e6:.0f} uA, load {load:.0f} Ohm "
              f"(l = {rppd_length(load, 2):.2f} um at w = 2 um), end-of-cycle load {CYCLE_LOAD * load:.0f} Ohm "
              f"(l = {rppd_length(CYCLE_LOAD * load, 2):.2f} um), clock width {tail / (2 * CLOCK_DENSITY) * 1e6:.2f} um; "
              f"ratio at {MARGIN * clock / 1e9:.2f} GHz: ss {speed['ss']}, ff {speed['ff']}")
    print(f"chain with its bias, four latches at itail a cell: {total * 1e3:.2f} mA, "
          f"{1.5 * total * 1e3:.2f} mW at 1.5 V")


if __name__ == "__main__":
    main()
