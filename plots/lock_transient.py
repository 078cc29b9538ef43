#!/usr/bin/env python3
"""Plot vctrl and the phase error of the settling run."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.wave import MeasureError, read_wrdata  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="folder of a loop bench run at tt")
    parser.add_argument("--run", default="mixed", help="which settling run of that folder: mixed, behavioural or full")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "img" / "lock_transient.png")
    args = parser.parse_args()

    columns = ["ref", "fb", "vctrl", "up", "dn"] + (["tp", "tn"] if args.run == "full" else ["excess"])
    try:
        wave = read_wrdata(args.folder / f"{args.run}.dat", columns)
        phase = args.folder / f"{args.run}_phase.txt"
        if not phase.exists():
            raise MeasureError(f"{phase}: no such file")
        try:
            times, errors = np.loadtxt(phase, ndmin=2).T
        except ValueError as exc:
            raise MeasureError(f"{phase}: unreadable ({exc})") from exc
    except MeasureError as exc:
        print(f"lock_transient: {exc}", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4), dpi=100)
    # The ripple is drawn faintly, and vctrl just before each reference edge on top of it.
    step = max(1, wave["time"].size // 4000)
    before = times - 0.02 * np.median(np.diff(times))
    top.plot(1e6 * wave["time"][::step], wave["vctrl"][::step], color="tab:blue", alpha=0.25, linewidth=0.5)
    top.plot(1e6 * times, np.interp(before, wave["time"], wave["vctrl"]), color="tab:blue")
    top.set_ylabel("vctrl (V)")
    top.grid(True, alpha=0.3)
    bottom.plot(1e6 * times, errors, ".", markersize=2, color="tab:red")
    bottom.axhline(0, color="black", linewidth=0.5)
    bottom.set_ylabel("phase error (deg)")
    bottom.set_xlabel("time (us)")
    bottom.grid(True, alpha=0.3)
    figure.tight_layout()
    args.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
