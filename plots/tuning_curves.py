#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from benches.osc import BANDS, SETTLED_FROM, picked_code, read_record  # noqa: E402
from measure.osc import WAVE_NAMES, tank_frequency  # noqa: E402
from measure.wave import MeasureError, read_wrdata  # noqa: E402


def curves(folder):
    record = read_record(folder / "osc_record.txt")
    result = {}
    for band in range(BANDS):
        code = picked_code(record, band)
        names = [f"osc_b{band}_low.dat", f"osc_b{band}_t{code}_mid.dat", f"osc_b{band}_high.dat"]
        freqs = [tank_frequency(read_wrdata(folder / name, WAVE_NAMES), SETTLED_FROM) for name in names]
        result[band] = (record["window"], freqs)
    return result


def main(arguments):
    if len(arguments) < 3:
        print("usage: tuning_curves.py OSC_RUN_FOLDER [MORE_FOLDERS ...] OUTPUT.png", file=sys.stderr)
        return 2
    folders = [Path(name) for name in arguments[1:-1]]
    output = Path(arguments[-1])
    figure, axes = plt.subplots(figsize=(5.5, 3.8), dpi=100)
    styles = ["-", "--", ":"]
    try:
        for index, folder in enumerate(folders):
            for band, (window, freqs) in curves(folder).items():
                axes.plot(window, [f / 1e9 for f in freqs], styles[index % 3], marker="o", markersize=3,
                          color=f"C{band}", label=f"band {band}" if index == 0 else None)
            axes.plot([], [], styles[index % 3], color="grey", label=folder.name)
    except MeasureError as error:
        print(f"tuning_curves: {error}", file=sys.stderr)
        return 1
    axes.axhspan(10.42, 10.93, color="0.9", zorder=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("oscillator frequency (GHz)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
