"""Density fill of the routed block with the kit's own filler macros."""
import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import klayout.db as db

EDGE_SEAL = (39, 0)
FILLER_DATATYPE = 22
SEAL_WIDTH = 5.0  # um, drawn outside the block's box only while the macros run
AREAS = ("ActGatP", "Metal")

# The kit's Metal filler asks for its fill distances in a dialog and keeps 1.5 to 2 um in batch mode,
# which leaves Metal1 to Metal3 near 24%. The dialog's own floor of 0.42 um (M1Fil.b to M5Fil.b) is used.
METAL_DISTANCE = 0.42


class FillError(RuntimeError):
    pass


def load(path):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise FillError(f"cannot read {path}: {error}") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise FillError(f"{path} has {len(tops)} top cells, not one")
    return layout, tops[0]


def add_seal(layout, top):
    """A ring on EdgeSeal whose hole is exactly the block's box."""
    box = top.bbox()
    width = int(round(SEAL_WIDTH / layout.dbu))
    ring = db.Region(box.enlarged(width, width)) - db.Region(box)
    top.shapes(layout.layer(*EDGE_SEAL)).insert(ring)
    return box


# KLayout batch script that runs the kit's macros on the scratch layout in place of the kit's filler.py.
RUNNER = """
import re
import pya

for name in AREAS:
    macro = pya.Macro(f"{MACROS}/sg13g2_filler_{name}.lym")
    if name == "Metal":
        text, count = re.subn(r"('distance_m[1-5]' => )[0-9.]+", rf"\\g<1>{DISTANCE}", macro.text)
        if count != 5:
            raise RuntimeError(f"the kit's Metal filler has {count} fill distances, not 5")
        macro.text = text
    macro.run()
pya.CellView.active().layout().write(OUTPUT)
"""


def run_filler(scratch, filled):
    """The kit's Activ/GatPoly and Metal filler macros on the scratch layout, in KLayout batch mode."""
    macros = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "macros"
    for name in AREAS:
        if not (macros / f"sg13g2_filler_{name}.lym").is_file():
            raise FillError(f"the kit's {name} filler is missing from {macros}")
    runner = scratch.with_name("runner.py")
    settings = f"AREAS = {AREAS!r}\nMACROS = {str(macros)!r}\nDISTANCE = {METAL_DISTANCE}\nOUTPUT = {str(filled)!r}\n"
    runner.write_text(settings + RUNNER)
    result = subprocess.run(["klayout", "-zz", "-r", str(runner), str(scratch)], capture_output=True, text=True)
    if result.returncode or not filled.is_file():
        tail = (result.stdout + result.stderr)[-2000:]
        raise FillError(f"the kit's filler failed (exit {result.returncode}):\n{tail}")


def filler_shapes(layout, top, box):
    """Every filler-datatype shape of the filled scratch layout, flattened, per layer."""
    shapes = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != FILLER_DATATYPE:
            continue
        region = db.Region(top.begin_shapes_rec(index))
        if region.is_empty():
            continue
        shapes[info.layer] = region
        outside = region - db.Region(box)
        if not outside.is_empty():
            raise FillError(f"fill on layer {info.layer}/{FILLER_DATATYPE} reaches outside the block's box")
    return shapes


def fill(gds, output):
    layout, top = load(gds)

    # SCRATCH COPY WITH SEAL RING
    with tempfile.TemporaryDirectory() as folder:
        scratch_layout, scratch_top = load(gds)
        box = add_seal(scratch_layout, scratch_top)
        scratch = Path(folder) / "scratch.gds"
        filled = Path(folder) / "filled.gds"
        scratch_layout.write(str(scratch))
        run_filler(scratch, filled)
        filled_layout, filled_top = load(filled)
        if filled_top.name != top.name:
            raise FillError(f"the filler returned cell {filled_top.name}, not {top.name}")
        shapes = filler_shapes(filled_layout, filled_top, box)

    # COPY FILL BACK
    # The fill goes into a cell of its own so that the block's cells and the flow's metal fill stay as written.
    fill_cell = layout.create_cell(f"{top.name}_density_fill")
    added = {}
    for number, region in shapes.items():
        index = layout.layer(number, FILLER_DATATYPE)
        new = region - db.Region(top.begin_shapes_rec(index))
        if new.is_empty():
            continue
        fill_cell.shapes(index).insert(new.merged())
        added[number] = new.area() * layout.dbu ** 2
    top.insert(db.CellInstArray(fill_cell.cell_index(), db.Trans()))
    if top.bbox() != box:
        raise FillError("the fill changed the block's box")
    layout.write(str(output))

    area = box.width() * box.height() * layout.dbu ** 2
    for number in sorted(added):
        print(f"fill {number}/{FILLER_DATATYPE}: {added[number]:.1f} um2 added, "
              f"{100 * added[number] / area:.1f}% of the block")


def main():
    parser = argparse.ArgumentParser(description="add the kit's density fill to a routed block's GDS")
    parser.add_argument("gds", type=Path)
    parser.add_argument("--output", type=Path, help="written in place of the input if not given")
    arguments = parser.parse_args()
    try:
        fill(arguments.gds, arguments.output or arguments.gds)
    except FillError as error:
        print(f"fill: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
