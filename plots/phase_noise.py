#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from model import noise  # noqa: E402
from model.loop import LoopError, LoopParams  # noqa: E402
from sim import ngspice  # noqa: E402

LABELS = {
    "reference": "reference, -145 dBc/Hz",
    "pfd_pump": "PFD and pump",
    "filter": "filter resistors",
    "oscillator": "oscillator",
    "feedback_divider": "prescaler and cml2cmos",
    "quad_divider": "quad_div2 and lo_buf",
    "bias": "bias",
}


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Phase noise at the LO output by source.")
    parser.add_argument("--params", default=str(ROOT / "model" / "fitted" / "tt.json"))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--ratio", type=int, default=31)
    parser.add_argument("--folder", default=str(ROOT / "build" / "jitter" / "plot"))
    parser.add_argument("--output", default=str(ROOT / "doc" / "img" / "phase_noise.png"))
    options = parser.parse_args(arguments)
    try:
        corner = ngspice.corner_named(options.corner)
        params = LoopParams.from_json(Path(options.params))
        point, f, spectra, _ = noise.estimate_ratio(corner, params, options.ratio, options.folder)
        total, by_source = noise.breakdown(f, spectra, point.frequency)
    except (ngspice.SimulationError, noise.NoiseError, LoopError) as error:
        print(f"phase_noise: {error}", file=sys.stderr)
        return 1

    # The LO is the oscillator divided by 2, 6 dB below it at the same time jitter.
    divide = noise.LO_DIVIDE ** 2
    figure, axes = plt.subplots(figsize=(7.6, 3.8), dpi=100)
    for index, name in enumerate(noise.SOURCES):
        axes.semilogx(f, noise.ssb_dbc(spectra[name] / divide), color=f"C{index}", linewidth=1,
                      label=f"{LABELS[name]} ({by_source[name]:.0f} fs)")
    axes.semilogx(f, noise.ssb_dbc(sum(spectra.values()) / divide), color="black", linewidth=1.6,
                  label=f"total ({total * 1e15:.0f} fs rms)")
    axes.set_xlim(noise.BAND_LOW, noise.BAND_HIGH)
    low = np.floor(min(float(np.min(noise.ssb_dbc(density / divide))) for density in spectra.values()) / 10) * 10
    axes.set_ylim(max(low, -180), -70)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L at the LO (dBc/Hz)")
    axes.set_title(f"LO phase noise by source, {corner.name}, N = {options.ratio}, band {point.band}\n"
                   "model, an estimate from simulated sensitivities and .noise", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="center left", bbox_to_anchor=(1.01, 0.5))
    figure.tight_layout()
    output = Path(options.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)
    print(f"jitter_ps = {total * 1e12:.4f}")
    print(f"note = {noise.ESTIMATE_NOTE}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
