#!/usr/bin/env python3
"""Layout of quad_div2 (blocks/quad_div2.sp), written to build/gds/quad_div2.gds.

Usage: python layout/quad_div2.py [--out build/gds/quad_div2.gds]
"""

import argparse
import json
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import gdstk

# DEVICE SIZES
# Copied by hand from blocks/quad_div2.sp; widths and lengths in um, w is the total width
MIRROR = {"w": 4.0, "l": 0.5, "ng": 1}          # XMref
TAIL = {"w": 168.0, "l": 0.5, "ng": 42}         # XMtail_master, XMtail_slave
CLOCK = {"w": 51.0, "l": 0.13, "ng": 15}        # XMclock_track_*, XMclock_hold_*
LOAD = {"w": 6.0, "l": 5.51}                    # XRload_*
FEED = {"w": 0.5, "l": 19.4}                    # XRfeed_p, XRfeed_n
BIAS_TOP = {"w": 0.5, "l": 59.0}                # XRbias_top
BIAS_BOTTOM = {"w": 0.5, "l": 88.0}             # XRbias_bottom
COUPLING = {"w": 26.0, "l": 26.0}               # XCcouple_p, XCcouple_n
BIAS_CAP = {"w": 18.0, "l": 18.0}               # XCbias

ROOT = Path(__file__).resolve().parents[1]
KIT_GDS = "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"

# LAYERS
LAYER = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "psd": (14, 0),
    "M1": (8, 0), "V1": (19, 0), "M2": (10, 0), "V2": (29, 0), "M3": (30, 0), "V3": (49, 0),
    "M4": (50, 0), "V4": (66, 0), "M5": (67, 0), "TV1": (125, 0), "TM1": (126, 0),
}
METALS = ["M1", "M2", "M3", "M4", "M5", "TM1"]
CUTS = ["V1", "V2", "V3", "V4", "TV1"]
PIN, LABEL = 2, 25

# PLACEMENT
HBT_PITCH = 6.7            # the kit cell's pSD rings abut
HBT_Y = 4.0                # leaves room under the cell for the base stubs
TRACK_PITCH = 0.8
TRACK_WIDTH = 0.4
SHIFT = 0.8                # slave stubs sit beside the master's where both cross the bus
SPINE = 1.0
GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


def box(cell, layer, x0, y0, x1, y1):
    x0, y0, x1, y1 = (snap(value) for value in (x0, y0, x1, y1))
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=LAYER[layer][0], datatype=LAYER[layer][1]))


def via(cell, x, y, bottom, top, bottom_pad=True):
    """Stacked cuts from metal bottom to metal top, each metal padded around its cut."""
    first, last = METALS.index(bottom), METALS.index(top)
    x, y = snap(x), snap(y)
    for level in range(first, last):
        cut = CUTS[level]
        size, pads = (0.42, (0.62, 1.64)) if cut == "TV1" else (0.19, (0.39, 0.39))
        box(cell, cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        if level > first or bottom_pad:
            box(cell, METALS[level], x - pads[0] / 2, y - pads[0] / 2, x + pads[0] / 2, y + pads[0] / 2)
        box(cell, METALS[level + 1], x - pads[1] / 2, y - pads[1] / 2, x + pads[1] / 2, y + pads[1] / 2)


def hwire(cell, layer, x0, x1, y, width):
    box(cell, layer, x0, y - width / 2, x1, y + width / 2)


def vwire(cell, layer, x, y0, y1, width):
    box(cell, layer, x - width / 2, y0, x + width / 2, y1)


# KIT DEVICES
def kit_cells(folder):
    """Sized MOS, rppd and cmim cells from the kit's own PCells, through KLayout."""
    devices = {
        "nmos_mirror": ["nmos", mos_parameters(MIRROR)],
        "nmos_tail": ["nmos", mos_parameters(TAIL)],
        "nmos_clock": ["nmos", mos_parameters(CLOCK)],
        "rppd_load": ["rppd", resistor_parameters(LOAD)],
        "rppd_feed": ["rppd", resistor_parameters(FEED)],
        "rppd_bias_top": ["rppd", resistor_parameters(BIAS_TOP)],
        "rppd_bias_bottom": ["rppd", resistor_parameters(BIAS_BOTTOM)],
        "cmim_coupling": ["cmim", {"w": f"{COUPLING['w']}u", "l": f"{COUPLING['l']}u"}],
        "cmim_bias": ["cmim", {"w": f"{BIAS_CAP['w']}u", "l": f"{BIAS_CAP['l']}u"}],
    }
    path = Path(folder) / "kit_cells.gds"
    command = ["klayout", "-b", "-r", str(ROOT / "layout/kit_cells.py"),
               "-rd", f"devices={json.dumps(devices)}", "-rd", f"output={path}"]
    run = subprocess.run(command, capture_output=True, text=True)
    if run.returncode != 0 or not path.exists():
        raise RuntimeError(f"klayout could not draw the kit's PCells:\n{run.stdout}{run.stderr}")
    cells = {cell.name: cell for cell in gdstk.read_gds(str(path)).cells}
    return {name: cells[name] for name in devices}


def mos_parameters(size):
    return {"w": f"{size['w']:g}u", "l": f"{size['l']:g}u", "ng": size["ng"]}


def resistor_parameters(size):
    return {"w": f"{size['w']:g}u", "l": f"{size['l']:g}u", "b": 0}


def npn_cell():
    library = gdstk.read_gds(os.path.join(os.environ["PDK_ROOT"], KIT_GDS))
    return next(cell for cell in library.cells if cell.name == "npn13G2")


def mos_pitch(size):
    return size["l"] + 0.38


def mos_width(size):
    return size["ng"] * mos_pitch(size) + 0.3


def mos(cell, device, size, x_center, y0, gate_top):
    """A PCell nmos with gate strap, drain strap low and source strap high; returns its taps."""
    finger = size["w"] / size["ng"]
    pitch, length = mos_pitch(size), size["l"]
    x0 = x_center - mos_width(size) / 2
    cell.add(gdstk.Reference(device, (x0, y0)))

    # Gate strap
    first, last = x0 + 0.34, x0 + 0.34 + (size["ng"] - 1) * pitch + length
    sign, edge = (1, y0 + finger) if gate_top else (-1, y0)
    box(cell, "gatpoly", first - 0.1, edge + sign * 0.10, last + 0.1, edge + sign * 0.49)
    for index in range(size["ng"]):
        x = x0 + 0.34 + index * pitch + length / 2
        box(cell, "cont", x - 0.08, edge + sign * 0.26, x + 0.08, edge + sign * 0.42)
    box(cell, "M1", first - 0.05, edge + sign * 0.21, last + 0.05, edge + sign * 0.47)
    gate_y = edge + sign * 0.34

    # Source and drain straps
    drain_y, source_y = y0 + 0.5, y0 + finger - 0.5
    for index in range(size["ng"] + 1):
        x = x0 + 0.15 + index * pitch
        y = drain_y if index % 2 else source_y
        box(cell, "M1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
        box(cell, "V1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    drains = [x0 + 0.15 + index * pitch for index in range(1, size["ng"] + 1, 2)]
    sources = [x0 + 0.15 + index * pitch for index in range(0, size["ng"] + 1, 2)]
    for xs, y in ((drains, drain_y), (sources, source_y)):
        hwire(cell, "M2", min(xs) - 0.195, max(xs) + 0.195, y, 0.39)
    return {"gate_y": gate_y, "drain_y": drain_y, "source_y": source_y, "sources": sources, "drains": drains,
            "left": x0, "right": x0 + mos_width(size)}


def resistor_heads(size):
    """Centres of the rppd cell's two contact bars, in the cell's own frame."""
    return -0.28, size["l"] + 0.28


# LATCH HALF
def latch(devices, npn):
    """One latch with its loads, clock pair and tail; the bus lies below y = 0."""
    cell = gdstk.Cell("quad_div2_latch")
    p = HBT_PITCH
    xs = [-1.5 * p, -0.5 * p, 0.5 * p, 1.5 * p]          # track_n hold_n hold_p track_p
    for x in xs:
        cell.add(gdstk.Reference(npn, (x, HBT_Y)))
        box(cell, "V1", x - 0.095, HBT_Y - 1.235, x + 0.095, HBT_Y - 1.045)
        vwire(cell, "M2", x, 0, HBT_Y - 1.04, 0.29)        # base stub, short of the emitter's Metal2

    # Collectors and loads
    load_x = xs[0] - 3.35 - 0.6 - 0.2 - LOAD["w"]
    load_y = HBT_Y + 1.13 + 0.28
    low, high = resistor_heads(LOAD)
    vdd_y = load_y + high
    for side in (-1, 1):
        x_load = load_x if side < 0 else -load_x - LOAD["w"]
        cell.add(gdstk.Reference(devices["rppd_load"], (x_load, load_y)))
        if side < 0:
            hwire(cell, "M1", x_load + 0.02, xs[1] + 0.925, HBT_Y + 1.13, 0.24)    # collector tie
        else:
            hwire(cell, "M1", xs[2] - 0.925, x_load + LOAD["w"] - 0.02, HBT_Y + 1.13, 0.24)
        via(cell, side * p, HBT_Y + 1.13, "M1", "M2", bottom_pad=False)
        vwire(cell, "M2", side * p, 0, HBT_Y + 1.13 + 0.195, 0.39)    # collector riser
        count = int((LOAD["w"] - 0.4) / 0.8) + 1
        for index in range(count):
            via(cell, x_load + 0.2 + 0.195 + index * (LOAD["w"] - 0.79) / max(count - 1, 1), vdd_y, "M1", "M4",
                bottom_pad=False)
    left_edge = load_x - 0.2

    # Clock pair
    finger = CLOCK["w"] / CLOCK["ng"]
    hold_y = snap(max(HBT_Y + 2.88 + 1.3, vdd_y + 0.37 - finger))    # npnG2.d: 1.21 from TRANS
    track_y = hold_y + finger + 1.7
    hold = mos(cell, devices["nmos_clock"], CLOCK, 0, hold_y, gate_top=True)
    track = mos(cell, devices["nmos_clock"], CLOCK, 0, track_y, gate_top=True)
    for device, pair, bar_y in ((hold, xs[1:3], hold_y - 0.6), (track, [xs[0], xs[3]], track_y - 0.6)):
        for x in pair:
            vwire(cell, "M2", x, HBT_Y + 0.7, bar_y + 0.3, 0.6)         # emitter riser
        hwire(cell, "M2", pair[0] - 0.3, pair[1] + 0.3, bar_y, 0.6)
        vwire(cell, "M2", 0, bar_y, device["drain_y"], 0.6)
    tail_x = (mos_width(CLOCK) / 2 + 0.8)
    for device in (hold, track):
        for side in (-1, 1):
            hwire(cell, "M2", side * (device["right"] - device["left"]) / 2, side * (tail_x + 0.2),
                  device["source_y"], 0.39)
            via(cell, side * tail_x, device["source_y"], "M2", "M3")
        via(cell, 0, device["gate_y"], "M1", "M4", bottom_pad=False)

    # Tail
    tail_finger = TAIL["w"] / TAIL["ng"]
    tail_y = track_y + finger + 1.4
    tail = mos(cell, devices["nmos_tail"], TAIL, 0, tail_y, gate_top=False)
    for side in (-1, 1):
        via(cell, side * tail_x, tail["drain_y"], "M2", "M3")
        vwire(cell, "M3", side * tail_x, hold["source_y"], tail["drain_y"], 0.39)
    via(cell, 0, tail["gate_y"], "M1", "M4", bottom_pad=False)
    for x in tail["sources"]:
        via(cell, x, tail["source_y"], "M2", "M3")

    # Substrate ties and ground rail
    right_edge = -left_edge
    tie_y = tail_y + tail_finger + 0.88
    box(cell, "activ", left_edge, tie_y - 0.18, right_edge, tie_y + 0.18)
    box(cell, "psd", left_edge - 0.1, tie_y - 0.28, right_edge + 0.1, tie_y + 0.28)
    box(cell, "M1", left_edge, tie_y - 0.15, right_edge, tie_y + 0.15)
    x = left_edge + 0.2
    while x < right_edge - 0.2:
        box(cell, "cont", x - 0.08, tie_y - 0.08, x + 0.08, tie_y + 0.08)
        x += 0.36
    x = left_edge + 0.4
    while x < right_edge - 0.4:
        via(cell, x, tie_y, "M1", "M3", bottom_pad=False)
        x += 1.0
    top = tie_y + 0.4
    rail_bottom = tail["source_y"] - 0.3
    return cell, {
        "xs": xs, "vdd_y": vdd_y, "top": top, "rail_bottom": rail_bottom,
        "hold_gate": hold["gate_y"], "track_gate": track["gate_y"], "tail_gate": tail["gate_y"],
        "left": left_edge, "right": right_edge, "load_right": -load_x,
    }


def build():
    with tempfile.TemporaryDirectory() as folder:
        devices = kit_cells(folder)
    npn = npn_cell()

    # Left spines
    p = HBT_PITCH
    half_width = 1.5 * p + 3.35 + 0.6 + 0.4 + LOAD["w"]
    supply_x = {"gnd": -(half_width + 1.2 + SPINE / 2)}
    supply_x["vdd"] = supply_x["gnd"] - SPINE - 0.6
    right_x = half_width + SHIFT + 1.0
    spine_x = {"ibias": right_x + SPINE / 2, "hold": right_x + 1.5 + SPINE / 2, "track": right_x + 3.0 + SPINE / 2}
    cap_x = spine_x["track"] + SPINE / 2 + 1.3     # M5.f: 0.6 from the wide plate
    column_x = cap_x + COUPLING["w"] + 0.6 + 1.0
    bias_x = column_x + 2.0
    bias_cap_x = bias_x + 1.3
    right_edge = bias_cap_x + BIAS_CAP["w"] + 0.6

    half, taps = latch(devices, npn)
    top = gdstk.Cell("quad_div2")
    signals = ["ip", "in", "qn", "qp"]
    tracks = {}
    for index, name in enumerate(["gnd_0", "ip", "gnd_1", "in", "gnd_2", "qn", "gnd_3", "qp", "gnd_4"]):
        tracks[name] = (4 - index) * TRACK_PITCH
    y0 = tracks["gnd_0"] + TRACK_WIDTH / 2 + 0.6
    top.add(gdstk.Reference(half, (0, y0)))
    top.add(gdstk.Reference(half, (SHIFT, -y0), x_reflection=True))

    # OUTPUT BUS
    xs = taps["xs"]
    bus_left, bus_right = supply_x["vdd"] - SPINE / 2, xs[3] + SHIFT + 1.0
    for name, y in tracks.items():
        hwire(top, "M3", bus_left, bus_right if name in signals else bus_right + (3.0 if name == "gnd_2" else 0),
              y, TRACK_WIDTH)
    shield_x = xs[0] - 2.0
    vwire(top, "M4", shield_x, tracks["gnd_4"] - 0.2, tracks["gnd_0"] + 0.2, 0.39)
    for name in tracks:
        if name.startswith("gnd"):
            via(top, shield_x, tracks[name], "M3", "M4")
    hwire(top, "M4", supply_x["gnd"] - SPINE / 2, shield_x, tracks["gnd_2"], 0.39)
    via(top, supply_x["gnd"], tracks["gnd_2"], "M4", "M5")

    # Master stubs come down from +y0, slave stubs up from -y0
    stubs = [
        (xs[0], 1, "qn"), (xs[1], 1, "ip"), (xs[2], 1, "in"), (xs[3], 1, "qp"), (-p, 1, "in"), (p, 1, "ip"),
        (xs[0] + SHIFT, -1, "ip"), (xs[1] + SHIFT, -1, "qp"), (xs[2] + SHIFT, -1, "qn"), (xs[3] + SHIFT, -1, "in"),
        (-p + SHIFT, -1, "qn"), (p + SHIFT, -1, "qp"),
    ]
    raised = [(xs[0], 1, "qn"), (xs[3] + SHIFT, -1, "in")]
    for x, side, net in stubs:
        y = tracks[net]
        if (x, side, net) in raised:
            continue
        vwire(top, "M2", x, y - side * 0.245, side * y0, 0.29)
        via(top, x, y, "M2", "M3", bottom_pad=False)

    # Raise the master's qn and the slave's in stubs to Metal4 across the bus. On Metal2 they ran
    # beside the slave's ip and the master's qp stubs, and the extra 0.3 fF of ip-qn and in-qp
    # turned I and Q 0.15 deg apart at ss_hot.
    for x, side, net in raised:
        y, end = tracks[net], side * (y0 + 0.35)
        via(top, x, end, "M2", "M4")
        vwire(top, "M4", x, y - side * 0.2, end, 0.29)
        via(top, x, y, "M3", "M4", bottom_pad=False)

    for index, net in enumerate(signals):
        label(top, net, "M3", bus_left + 0.5 + 2.5 * index, tracks[net])

    # Supply spines
    bottom, upper = -y0 - taps["top"], y0 + taps["top"]
    for name in ("gnd", "vdd"):
        vwire(top, "M5", supply_x[name], bottom - 2.0, upper + 2.0, SPINE)
        label(top, name, "M5", supply_x[name], upper if name == "vdd" else -upper)
    for side in (-1, 1):
        # Rail centred 0.04 below the load vias: 0.26 from the 0.4 um hold gate strap (M4.e: 0.24)
        hwire(top, "M4", supply_x["vdd"] - SPINE / 2, taps["load_right"] + SHIFT, side * (y0 + taps["vdd_y"] - 0.04), 0.6)
        box(top, "M3", supply_x["gnd"] - SPINE / 2, side * (y0 + taps["rail_bottom"]), right_edge, side * (y0 + taps["top"]))
        via(top, supply_x["vdd"], side * (y0 + taps["vdd_y"]), "M4", "M5")
        for offset in (0.4, 1.2):
            y = side * (y0 + taps["top"] - offset)
            via(top, supply_x["gnd"], y, "M3", "M5")

    # CLOCK GATES AND BIAS
    gates = {"hold": taps["hold_gate"], "track": taps["track_gate"], "ibias": taps["tail_gate"]}
    for side, x in ((1, 0), (-1, SHIFT)):
        for column, y in gates.items():
            y = side * (y0 + y)
            hwire(top, "M4", x, spine_x[column], y, 0.4)
            via(top, spine_x[column], y, "M4", "M5")
    span = y0 + taps["tail_gate"]
    vwire(top, "M5", spine_x["ibias"], -span - 0.5, span + 0.5, SPINE)
    label(top, "ibias", "M5", spine_x["ibias"], 0)

    # Gate crossover
    # Swap the gates between the hold and track columns at y = 0, so clock_gate_n (master hold,
    # slave track) and clock_gate_p see the same neighbours, ibias included. Straight spines left
    # 3.6 fF more on clock_gate_n and turned I and Q 0.06 deg apart at ss_hot.
    hold_end, track_end = y0 + taps["hold_gate"] + 0.5, y0 + taps["track_gate"] + 0.5
    gap = SPINE / 2 + 0.6
    vwire(top, "M5", spine_x["hold"], -SPINE / 2, hold_end, SPINE)
    hwire(top, "M5", spine_x["hold"], spine_x["track"], 0, SPINE)
    vwire(top, "M5", spine_x["track"], -track_end, SPINE / 2, SPINE)
    vwire(top, "M5", spine_x["track"], gap, track_end, SPINE)
    vwire(top, "M5", spine_x["hold"], -hold_end, -gap, SPINE)
    middle = (spine_x["hold"] + spine_x["track"]) / 2
    for side, column in ((1, "track"), (-1, "hold")):
        via(top, spine_x[column], side * (gap + 0.3), "M4", "M5")
        hwire(top, "M4", middle - 0.2, spine_x[column], side * (gap + 0.3), 0.4)
    vwire(top, "M4", middle, -gap - 0.5, gap + 0.5, 0.4)

    # Mirror reference, beside the bus
    mirror_x = bus_right + 2.0
    mirror_y = -MIRROR["w"] / MIRROR["ng"] / 2
    mirror = mos(top, devices["nmos_mirror"], MIRROR, mirror_x, mirror_y, gate_top=False)
    drain_x = mirror["drains"][-1]
    hwire(top, "M2", mirror_x, drain_x + 0.195, mirror["gate_y"], 0.39)
    vwire(top, "M2", drain_x, mirror["gate_y"], mirror["drain_y"], 0.39)
    via(top, mirror_x, mirror["gate_y"], "M1", "M4", bottom_pad=False)
    hwire(top, "M4", mirror_x, spine_x["ibias"], mirror["gate_y"], 0.4)
    via(top, spine_x["ibias"], mirror["gate_y"], "M4", "M5")
    source_x = mirror["sources"][0]
    via(top, source_x, mirror["source_y"], "M2", "M3")
    vwire(top, "M3", source_x, tracks["gnd_2"], mirror["source_y"], 0.39)
    hwire(top, "M3", bus_right, source_x + 0.195, tracks["gnd_2"], TRACK_WIDTH)

    # Coupling caps, bottom plates strapped to the track column on Metal4
    cap_y = 0.9
    for side, port in ((1, "ckp"), (-1, "ckn")):
        y = cap_y if side > 0 else -cap_y - COUPLING["l"]
        top.add(gdstk.Reference(devices["cmim_coupling"], (cap_x, y)))
        strap_y = side * (cap_y + 6.0)
        hwire(top, "M4", spine_x["track"], cap_x + 0.6, strap_y, 0.4)
        via(top, spine_x["track"], strap_y, "M4", "M5")
        via(top, cap_x + 0.3, strap_y, "M4", "M5")
        label(top, port, "TM1", cap_x + COUPLING["w"] / 2, y + COUPLING["l"] / 2)

    # Feed resistors, gate side at the far end
    low, high = resistor_heads(FEED)
    for side in (1, -1):
        y = 1.0 - low if side > 0 else -1.0 - high
        top.add(gdstk.Reference(devices["rppd_feed"], (column_x, y)))
        gate_end, bias_end = (y + high, y + low) if side > 0 else (y + low, y + high)
        via(top, column_x + FEED["w"] / 2, gate_end, "M1", "M5", bottom_pad=False)
        hwire(top, "M5", cap_x + COUPLING["w"], column_x + FEED["w"] / 2 + 0.195, gate_end, 0.39)
        via(top, column_x + FEED["w"] / 2, bias_end, "M1", "M2", bottom_pad=False)
        hwire(top, "M2", column_x + FEED["w"] / 2, bias_x, bias_end, 0.39)

    # Bias divider along the top and bottom edges
    edge = upper + 1.5
    vwire(top, "M2", bias_x, -edge, edge, 0.39)
    for side, size, name, rail in ((1, BIAS_TOP, "rppd_bias_top", "vdd"), (-1, BIAS_BOTTOM, "rppd_bias_bottom", "gnd")):
        low, high = resistor_heads(size)
        y = side * edge
        origin = (bias_x + low, y - size["w"] / 2)
        top.add(gdstk.Reference(devices[name], origin, rotation=1.5707963267948966))
        via(top, bias_x, y, "M1", "M2", bottom_pad=False)
        far = bias_x - (high - low)
        via(top, far, y, "M1", "M3", bottom_pad=False)
        hwire(top, "M3", supply_x[rail], far, y, 0.39)
        via(top, supply_x[rail], y, "M3", "M5")

    # Bias cap, top plate to the divider tap, bottom plate to the lower ground rail
    top.add(gdstk.Reference(devices["cmim_bias"], (bias_cap_x, -BIAS_CAP["l"] / 2)))
    hwire(top, "TM1", bias_x - 0.82, bias_cap_x + 1.0, 0, 1.64)
    via(top, bias_x, 0, "M2", "TM1")
    vwire(top, "M5", bias_cap_x + BIAS_CAP["w"] / 2, -y0 - taps["top"] + 0.2, -BIAS_CAP["l"] / 2, 1.0)
    via(top, bias_cap_x + BIAS_CAP["w"] / 2, -y0 - taps["top"] + 0.8, "M3", "M5")

    library = gdstk.Library("quad_div2", unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    return library


def label(cell, text, layer, x, y):
    number = LAYER[layer][0]
    cell.add(gdstk.rectangle((x - 0.1, y - 0.1), (x + 0.1, y + 0.1), layer=number, datatype=PIN))
    cell.add(gdstk.Label(text, (x, y), layer=number, texttype=LABEL))


def main(arguments):
    parser = argparse.ArgumentParser(description="Draw quad_div2 from the kit's devices.")
    parser.add_argument("--out", default=str(ROOT / "build/gds/quad_div2.gds"), help="GDS to write")
    options = parser.parse_args(arguments)
    if not os.environ.get("PDK_ROOT"):
        parser.error("PDK_ROOT must name the kit's folder")
    try:
        library = build()
    except (RuntimeError, OSError) as error:
        print(f"quad_div2: {error}", file=sys.stderr)
        return 1
    Path(options.out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(options.out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
