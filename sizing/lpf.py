import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.loop import (RATIOS, LoopError, LoopParams, bandwidth_phase_margin, curve, holding_bands,  # noqa: E402
                        impedance)

FITTED = ROOT / "model" / "fitted"
CORNERS = ("tt", "ss_hot", "ff_cold")
REFERENCE_CORNER = "tt"
SHEET = 260.0              # rppd
CMIM = 1.5e-3              # cap_cmim, F/m2
FILTER_WIRE = 10e-15       # the filter's own wire on vctrl, part of the fitted C3
PUMP_STEP = {0: 0.6, 1: 0.8, 2: 1.0, 3: 1.2}    # of 150 uA
TARGET = 5e6
LOW, HIGH = 3e6, 7e6
MARGIN_AIM = 55.0          # at the highest bandwidth
MARGIN_LIMIT = 50.0
RIPPLE_GROWTH = 1.4         # 3 dB more spur than the filter of the pump bench's spur run
SPUR_RUN_FILTER = dict(r1=10e3, c1=14e-12, c2=0.3e-12, r3=5e3, c3=0.31e-12)
POINTS = 41

C2_CHOICES = (0.1e-12, 0.15e-12, 0.2e-12, 0.3e-12)
R3_CHOICES = (3e3, 5e3, 8e3)
C3_CHOICES = (0.1e-12, 0.2e-12)
C1_CHOICES = (16e-12, 18e-12, 20e-12)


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


def extremes(params):
    """For each ratio, the detector's gain and the oscillator's where their product is least and greatest.

    Bandwidth rises with that product and the margin is single-peaked in bandwidth, so the two
    ends of the sweep carry both the printed bandwidth and the least margin.
    """
    voltages = np.linspace(params.window[0], params.window[1], POINTS)
    found = {}
    for ratio in RATIOS:
        pairs = []
        for band in holding_bands(params, ratio):
            gains = curve(params, band).gain(voltages)
            for vctrl, kvco in zip(voltages, gains):
                pairs.append((params.detector_gain(vctrl), float(kvco)))
        if not pairs:
            raise SizingError(f"{params.corner}: no band holds N = {ratio}")
        found[ratio] = (min(pairs, key=lambda pair: pair[0] * pair[1]), max(pairs, key=lambda pair: pair[0] * pair[1]))
    return found


class Corners:
    def __init__(self, names=CORNERS):
        self.params = {name: load_corner(name) for name in names}
        reference = self.params[REFERENCE_CORNER].notes["filter_alone"]
        self.scale = {name: {key: params.notes["filter_alone"][key] / reference[key]
                             for key in ("r1", "c1", "c2", "r3", "c3")}
                      for name, params in self.params.items()}
        self.extra_c3 = {name: params.c3 - params.notes["filter_alone"]["c3"] for name, params in self.params.items()}
        self.extremes = {name: extremes(params) for name, params in self.params.items()}

    def at_corner(self, name, values, code, ratio):
        params = self.params[name]
        scale = self.scale[name]
        filter_values = {key: values[key] * scale[key] for key in ("r1", "c1", "c2", "r3", "c3")}
        filter_values["c3"] += self.extra_c3[name]
        step = PUMP_STEP[code] / PUMP_STEP[params.notes["cp_code"]]
        return LoopParams(**{**params.as_dict(), **filter_values, "ratio": ratio}), step

    def evaluate(self, values, code):
        """Bandwidth and margin at both ends of the sweep, every corner and ratio."""
        rows = []
        for name in self.params:
            for ratio in RATIOS:
                params, step = self.at_corner(name, values, code, ratio)
                for gain, kvco in self.extremes[name][ratio]:
                    bandwidth, margin = bandwidth_phase_margin(params, kvco, gain * step)
                    rows.append(dict(corner=name, ratio=ratio, gain=gain * step, kvco=kvco, bandwidth=bandwidth,
                                     margin=margin))
        return rows

    def ripple(self, values):
        """Transimpedance to vctrl at the reference, largest over the corners."""
        worst = 0.0
        for name, params in self.params.items():
            at_corner, _ = self.at_corner(name, values, params.notes["cp_code"], params.ratio)
            z, _ = impedance(at_corner, params.f_ref)
            worst = max(worst, float(abs(z)))
        return worst


# SEARCH

def spread(rows):
    return max(abs(row["bandwidth"] - TARGET) for row in rows)


def centred_r1(corners, values, code):
    """R1 that puts the lowest and highest bandwidths equally far from 5 MHz."""
    low, high = 1e3, 40e3
    for _ in range(16):
        middle = math.sqrt(low * high)
        rows = corners.evaluate({**values, "r1": middle}, code)
        bandwidths = [row["bandwidth"] for row in rows]
        if max(bandwidths) - TARGET > TARGET - min(bandwidths):
            high = middle
        else:
            low = middle
    return math.sqrt(low * high)


def shortfall(rows):
    highest = max(rows, key=lambda row: row["bandwidth"])
    least_margin = min(row["margin"] for row in rows)
    return max(0.0, MARGIN_AIM - highest["margin"]) + max(0.0, MARGIN_LIMIT - least_margin)


def excess(rows):
    return max(0.0, max(row["bandwidth"] for row in rows) - HIGH)


def design(corners, code, ripple_limit):
    """The filter that meets the margin aim, keeps every bandwidth under 7 MHz, and then comes nearest 5 MHz.

    R1 starts where the lowest and highest bandwidths lie equally far from 5 MHz. Where the margin
    aim or the 7 MHz limit fails there, R1 comes down until both hold. When the oscillator's gain
    spreads over the window by more than 7 to 3, the lowest bandwidth then falls under 3 MHz, which
    costs no margin and leaves the least pump noise in the loop. Among filters within half a degree of
    the best margin, the least ripple at the reference wins.
    """
    candidates = []
    for c1 in C1_CHOICES:
        for c2 in C2_CHOICES:
            for r3 in R3_CHOICES:
                for c3 in C3_CHOICES:
                    values = dict(r1=10e3, c1=c1, c2=c2, r3=r3, c3=c3 + FILTER_WIRE)
                    if corners.ripple(values) > ripple_limit:
                        continue
                    r1 = centred_r1(corners, values, code)
                    rows = corners.evaluate({**values, "r1": r1}, code)
                    while (shortfall(rows) > 0 or excess(rows) > 0) and max(row["bandwidth"] for row in rows) > TARGET:
                        r1 *= 0.99
                        rows = corners.evaluate({**values, "r1": r1}, code)
                    values["r1"] = round(r1 / 100) * 100
                    rows = corners.evaluate(values, code)
                    candidates.append(dict(values=values, rows=rows, shortfall=shortfall(rows), excess=excess(rows),
                                           spread=spread(rows), margin=min(row["margin"] for row in rows),
                                           ripple=corners.ripple(values)))
    if not candidates:
        raise SizingError(f"no filter keeps the transimpedance at the reference under {ripple_limit:.0f} Ohm")

    # each criterion keeps the candidates within its tolerance of the best, in this order
    for name, tolerance, sign in (("shortfall", 0.5, 1), ("excess", 0.05e6, 1), ("spread", 0.25e6, 1),
                                  ("margin", 0.5, -1), ("ripple", 0.0, 1)):
        best = min(sign * candidate[name] for candidate in candidates)
        candidates = [candidate for candidate in candidates if sign * candidate[name] <= best + tolerance]
    chosen = candidates[0]
    return chosen["values"], chosen["rows"]


# REPORT

def geometry(values):
    lines = []
    for name in ("r1", "r3"):
        lines.append(f"{name.upper()} {values[name] / 1e3:.2f} kOhm: rppd w=1u l={values[name] / SHEET:.1f}u")
    for name in ("c1", "c2", "c3"):
        drawn = values[name] - (FILTER_WIRE if name == "c3" else 0.0)
        side = math.sqrt(drawn / CMIM) * 1e6
        lines.append(f"{name.upper()} {drawn * 1e12:.3f} pF drawn: cap_cmim w={side:.1f}u l={side:.1f}u")
    return lines


def table(rows):
    lines = []
    for row in rows:
        lines.append(f"{row['corner']:8s} N {row['ratio']}  gain {row['gain'] * 1e6:6.1f} uA  Kvco {row['kvco'] / 1e6:6.0f} MHz/V"
                     f"  bandwidth {row['bandwidth'] / 1e6:5.2f} MHz  margin {row['margin']:5.1f} deg")
    return lines


def report(label, corners, values, rows):
    highest = max(rows, key=lambda row: row["bandwidth"])
    print(f"{label}: bandwidth up to {spread(rows) / 1e6:.2f} MHz from 5 MHz, "
          f"least margin {min(row['margin'] for row in rows):.1f} deg, margin at the highest bandwidth "
          f"{highest['margin']:.1f} deg")
    for line in geometry(values) + table(rows):
        print("  " + line)
    print(f"  transimpedance at the reference {corners.ripple(values):.0f} Ohm")


def main():
    try:
        corners = Corners()
    except SizingError as error:
        print(f"lpf: {error}", file=sys.stderr)
        return 1
    tt = corners.params[REFERENCE_CORNER]
    present = {key: tt.notes["filter_alone"][key] for key in ("r1", "c1", "c2", "r3", "c3")}
    code = tt.notes["cp_code"]
    ripple_limit = RIPPLE_GROWTH * corners.ripple(SPUR_RUN_FILTER)

    print("Present filter, from the tt fit of the model bench:")
    for line in geometry(present) + table(corners.evaluate(present, code)):
        print("  " + line)
    print(f"  transimpedance at the reference {corners.ripple(present):.0f} Ohm")

    # R1 alone moves the bandwidth and leaves the zero, the ripple pole and the drawn capacitors as they are.
    centred = {**present, "r1": round(centred_r1(corners, present, code) / 100) * 100}
    rows = corners.evaluate(centred, code)
    report(f"Present filter with R1 centred, pump code {code}", corners, centred, rows)

    for step in sorted(PUMP_STEP):
        values, rows = design(corners, step, ripple_limit)
        report(f"Pump code {step}", corners, values, rows)
        inside = all(LOW <= row["bandwidth"] <= HIGH for row in rows)
        print(f"  bandwidth inside {LOW / 1e6:.0f} to {HIGH / 1e6:.0f} MHz everywhere: {'yes' if inside else 'no'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
