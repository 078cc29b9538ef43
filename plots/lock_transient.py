#!/usr/bin/env python3
"""Plot vctrl and the phase error of the loop bench's settling run."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.loop.runs import SETTLING_SAVES, TOP_SAVES  # noqa: E402
from measure.wave import MeasureError, read_wrdata  # noqa: E402

COLUMNS = {
    "settling": [name for name, _ in SETTLING_SAVES],
    "full": [name for name, _ in TOP_SAVES],
}
TITLES = {
    "settling": "loop bench settling run, schematic: loop path on transistors, fitted oscillator and dividers",
    "full": "loop bench full run, schematic: every block on transistors",
}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="folder of a loop bench run")
    parser.add_argument("--run", choices=sorted(COLUMNS), default="settling", help="which run of that folder")
    parser.add_argument("--corner", default="tt", help="corner named in the title")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "img" / "lock_transient.png")
    args = parser.parse_args()

    try:
        wave = read_wrdata(args.folder / f"{args.run}.dat", COLUMNS[args.run])
        phase = args.folder / f"{args.run}_phase.txt"
        if not phase.exists():
            raise MeasureError(f"{phase}: no such file")
        try:
            times, errors = np.loadtxt(phase, ndmin=2).T
        except ValueError as exc:
            raise MeasureError(f"{phase}: unreadable ({exc})") from exc
        if times.size < 2:
            raise MeasureError(f"{phase}: fewer than two phase errors")
    except MeasureError as exc:
        print(f"lock_transient: {exc}", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4), dpi=90)
    figure.suptitle(f"{TITLES[args.run]}, {args.corner}", fontsize=8)
    # Times run from the first reference edge of the loop run, and vctrl is also drawn just before each edge
    offset = times[0]
    shown = wave["time"] >= offset - 20e-9
    step = max(1, np.count_nonzero(shown) // 3000)
    top.plot(1e6 * (wave["time"][shown][::step] - offset), wave["vctrl"][shown][::step], color="tab:blue", alpha=0.3,
             linewidth=0.5)
    before = times - 0.02 / 350e6
    top.plot(1e6 * (times - offset), np.interp(before, wave["time"], wave["vctrl"]), color="tab:blue")
    top.set_ylabel("vctrl (V)")
    top.grid(True, alpha=0.3)
    bottom.plot(1e6 * (times - offset), errors, ".", markersize=2, color="tab:red")
    bottom.axhline(0, color="black", linewidth=0.5)
    bottom.set_ylabel("phase error (deg)")
    bottom.set_xlabel("time from loop start (us)")
    bottom.grid(True, alpha=0.3)
    figure.tight_layout()
    args.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
