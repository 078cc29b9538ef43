#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.quad import mean_over_time  # noqa: E402
from measure.vcmon import window_figures  # noqa: E402
from measure.wave import MeasureError, read_wrdata  # noqa: E402

COLUMNS = ["vctrl", "vc_lo", "vc_hi", "vddl", "supply_current", "bias_current"]


def main(arguments):
    folder = Path(arguments[1] if len(arguments) > 1 else os.environ.get("SIGNOFF_DIR", ""))
    if not folder.is_dir():
        print(f"vcmon: no run folder {str(folder)!r} (give it or set SIGNOFF_DIR)", file=sys.stderr)
        return 2

    try:
        wave = read_wrdata(folder / "vcmon_ramp.dat", COLUMNS)
        figures = window_figures(wave["time"], wave["vctrl"], wave["vc_lo"], wave["vc_hi"], wave["vddl"])
        current = wave["supply_current"] + wave["bias_current"]
        figures["power_uw"] = 1e6 * mean_over_time(wave["time"], wave["vddl"] * current)
    except MeasureError as error:
        print(f"vcmon: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
