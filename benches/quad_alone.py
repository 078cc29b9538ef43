#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.quad import check_drive, quad_figures, side_amplitude  # noqa: E402
from measure.wave import MeasureError, read_wrdata  # noqa: E402

CLOCK = 10.85e9
DRIVE = 0.15


def main(arguments):
    folder = Path(arguments[1] if len(arguments) > 1 else os.environ.get("SIGNOFF_DIR", ""))
    if not folder.is_dir():
        print(f"quad_alone: no run folder {str(folder)!r} (give it or set SIGNOFF_DIR)", file=sys.stderr)
        return 2

    try:
        wave = read_wrdata(folder / "quad_alone.dat", ["i", "q", "ckp", "ckn"])
        figures = quad_figures([(wave["time"], wave["i"], wave["q"], CLOCK / 2)])
        amplitudes = [side_amplitude(wave["ckp"]), side_amplitude(wave["ckn"])]
        figures["drive_mv"] = 1e3 * check_drive(amplitudes, DRIVE)
    except MeasureError as error:
        print(f"quad_alone: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
