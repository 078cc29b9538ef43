#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.quad import check_drive, mean_over_time, quad_figures, side_amplitude  # noqa: E402
from measure.wave import MeasureError, read_wrdata  # noqa: E402

# Waveform files written by benches/quad.sp, with the clock frequency of each
RUNS = {"quad_10p50.dat": 10.50e9, "quad_10p85.dat": 10.85e9}
SUPPLIES = ["quad_div2", "lo_buf_i", "lo_buf_q"]
DRIVE = 0.15


def main(arguments):
    folder = Path(arguments[1] if len(arguments) > 1 else os.environ.get("SIGNOFF_DIR", ""))
    if not folder.is_dir():
        print(f"quad: no run folder {str(folder)!r} (give it or set SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        print("quad: SIGNOFF_VDD must hold the supply voltage", file=sys.stderr)
        return 2

    runs = []
    amplitudes = []
    try:
        for name, clock in RUNS.items():
            wave = read_wrdata(folder / name, ["i", "q", "tank_p", "tank_n"])
            runs.append((wave["time"], wave["i"], wave["q"], clock / 2))
            amplitudes += [side_amplitude(wave["tank_p"]), side_amplitude(wave["tank_n"])]
        figures = quad_figures(runs)

        # The same error at the divider's own outputs, so the buffers' share reads off the difference
        divider_runs = []
        for name, clock in RUNS.items():
            wave = read_wrdata(folder / name.replace("quad_", "divider_"), ["i", "q"])
            divider_runs.append((wave["time"], wave["i"], wave["q"], clock / 2))
        figures["divider_iq_error_deg"] = quad_figures(divider_runs)["iq_error_deg"]
        figures["drive_mv"] = 1e3 * check_drive(amplitudes, DRIVE)

        supply = read_wrdata(folder / "supply_10p50.dat", SUPPLIES)
        for block in SUPPLIES:
            figures[f"{block}_power_mw"] = 1e3 * vdd * mean_over_time(supply["time"], supply[block])
    except MeasureError as error:
        print(f"quad: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
