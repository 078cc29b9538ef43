import itertools
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.loop import LoopError, LoopParams, sweep  # noqa: E402

FITTED = ROOT / "model" / "fitted"
CORNERS = ("tt", "ss_hot", "ff_cold")
REFERENCE_CORNER = "tt"
SHEET = 259.6              # rppd, from the filter fit at tt
CMIM = 1.5e-3              # cap_cmim, F/m2
CMIM_EDGE = 4.0e-11        # cap_cmim, F/m of perimeter
PUMP_STEP = {0: 0.6, 1: 0.8, 2: 1.0, 3: 1.2}    # of 150 uA
LOW_AIM, HIGH = 3.45e6, 7e6
MARGIN_AIM = 55.0
MARGIN_SLACK = 1.0         # deg given up for a smaller C1
STEP_LIMIT = 300.0         # uA/pF, half of the 0.2 pF filter's step
DETECTOR_RATIO = 1.0       # the linear detector the filter is drawn for
POINTS = 9

R1_CHOICES = tuple(np.arange(8.5e3, 13.01e3, 0.5e3))
C1_CHOICES = (20e-12, 30e-12, 40e-12)
C2_CHOICES = (0.4e-12, 0.5e-12, 0.6e-12)
R3_CHOICES = (5e3, 8e3)


class SizingError(RuntimeError):
    pass


# CORNER LOADS

def load_corner(name):
    path = FITTED / f"{name}.json"
    try:
        params = LoopParams.from_json(path)
    except LoopError as error:
        raise SizingError(f"{path.relative_to(ROOT)}: {error}") from error
    alone = params.notes.get("filter_alone")
    if not alone or params.notes.get("cp_code") is None:
        raise SizingError(f"{path.relative_to(ROOT)} has no fit of the filter alone or no pump code")
    return params


def linear_detector(params, ratio):
    """A straight Q(phi) of ratio times the pump current through the measured curve's offset."""
    entry = dict(params.detector)
    offset = params.detector_curve().offset()
    current = 0.5 * (entry["up"] + entry["dn"])
    entry["charge"] = [ratio * current * (phase - offset) / 360.0 / params.f_ref for phase in entry["phase_deg"]]
    return entry


class Corners:
    def __init__(self, names=CORNERS, ratio=DETECTOR_RATIO):
        self.params = {name: load_corner(name) for name in names}
        reference = self.params[REFERENCE_CORNER].notes["filter_alone"]
        self.scale = {name: {key: params.notes["filter_alone"][key] / reference[key]
                             for key in ("r1", "c1", "c2", "r3", "c3")}
                      for name, params in self.params.items()}
        self.extra_c3 = {name: params.c3 - params.notes["filter_alone"]["c3"] for name, params in self.params.items()}
        self.detectors = {name: linear_detector(params, ratio) for name, params in self.params.items()}

    def at_corner(self, name, values, code):
        params = self.params[name]
        scale = self.scale[name]
        filter_values = {key: values[key] * scale[key] for key in ("r1", "c1", "c2", "r3", "c3")}
        filter_values["c3"] += self.extra_c3[name]
        step = PUMP_STEP[code] / PUMP_STEP[params.notes["cp_code"]]
        pump_curve = {key: [value * step for value in values] if key != "vctrl" else values
                      for key, values in params.pump_curve.items()}
        return LoopParams(**{**params.as_dict(), **filter_values, "pump_curve": pump_curve,
                             "detector": self.detectors[name]})

    def evaluate(self, values, code, points=POINTS):
        """Least and highest bandwidth and least margin over corners, ratios, bands and vctrl."""
        low, high, margin = math.inf, 0.0, math.inf
        for name in self.params:
            for ratio, result in sweep(self.at_corner(name, values, code), points=points).items():
                bandwidths = [row["bandwidth"] for row in result["rows"]]
                low, high = min(low, min(bandwidths)), max(high, max(bandwidths))
                margin = min(margin, result["least_margin"])
        return dict(low=low, high=high, margin=margin)


# SEARCH

def design(corners, code):
    """R1, C1, C2 and R3 at one pump code, chosen together.

    Every candidate keeps the pump's step on C2 at STEP_LIMIT or less and every bandwidth under
    7 MHz. Among those with the margin aim met, the least bandwidth is raised to LOW_AIM. Of the
    filters within MARGIN_SLACK of the best margin left, the smallest capacitors win, since C1
    sets the block's area. Where no candidate meets the margin aim, the one with the most margin
    wins.
    """
    current = PUMP_STEP[code] * 150.0
    found = []
    for c2 in C2_CHOICES:
        if current / (c2 * 1e12) > STEP_LIMIT:
            continue
        for c1, r3, r1 in itertools.product(C1_CHOICES, R3_CHOICES, R1_CHOICES):
            values = dict(r1=r1, c1=c1, c2=c2, r3=r3, c3=corners.present["c3"])
            figures = corners.evaluate(values, code)
            if figures["high"] <= HIGH:
                found.append((values, figures))
    if not found:
        raise SizingError(f"pump code {code}: no filter keeps the bandwidth under 7 MHz")
    meeting = [item for item in found if item[1]["margin"] >= MARGIN_AIM]
    if not meeting:
        return max(found, key=lambda item: item[1]["margin"])
    lowest = max(min(item[1]["low"], LOW_AIM) for item in meeting)
    meeting = [item for item in meeting if min(item[1]["low"], LOW_AIM) >= lowest - 0.02e6]
    best = max(item[1]["margin"] for item in meeting)
    meeting = [item for item in meeting if item[1]["margin"] >= best - MARGIN_SLACK]
    return min(meeting, key=lambda item: (item[0]["c1"], item[0]["c2"], -item[1]["margin"]))


# REPORT

def geometry(values):
    lines = []
    for name in ("r1", "r3"):
        lines.append(f"{name.upper()} {values[name] / 1e3:.2f} kOhm: rppd w=1u l={values[name] / SHEET:.1f}u")
    for name in ("c1", "c2"):
        side = (-4 * CMIM_EDGE + math.sqrt(16 * CMIM_EDGE ** 2 + 4 * CMIM * values[name])) / (2 * CMIM) * 1e6
        lines.append(f"{name.upper()} {values[name] * 1e12:.2f} pF: cap_cmim w={side:.1f}u l={side:.1f}u "
                     f"({side ** 2:.0f} um2)")
    return lines


def report(label, values, figures, code):
    current = PUMP_STEP[code] * 150.0
    print(f"{label}: bandwidth {figures['low'] / 1e6:.2f} to {figures['high'] / 1e6:.2f} MHz, least margin "
          f"{figures['margin']:.1f} deg, step on C2 {current / (values['c2'] * 1e12):.0f} uA/pF")
    for line in geometry(values):
        print("  " + line)


def main():
    try:
        corners = Corners()
        tt = corners.params[REFERENCE_CORNER]
        corners.present = {key: tt.notes["filter_alone"][key] for key in ("r1", "c1", "c2", "r3", "c3")}
        code = tt.notes["cp_code"]
        print(f"Figures from the model's sweep on model/fitted with a straight detector of {DETECTOR_RATIO} times "
              f"the pump current, over both slope spans.")
        report(f"Present filter, pump code {code}", corners.present, corners.evaluate(corners.present, code), code)
        for step in (1, 2):
            values, figures = design(corners, step)
            report(f"Pump code {step}", values, figures, step)
            for ratio in (1.1,):
                steep = Corners(ratio=ratio)
                steep.present = corners.present
                figures = steep.evaluate(values, step)
                print(f"  with a detector of {ratio}: {figures['low'] / 1e6:.2f} to {figures['high'] / 1e6:.2f} MHz, "
                      f"least margin {figures['margin']:.1f} deg")
    except (SizingError, LoopError) as error:
        print(f"lpf: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
