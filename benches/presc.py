#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.divider import division_ratio, flag_minimum, period_ratio, silence_delay  # noqa: E402
from measure.quad import check_drive, mean_over_time, side_amplitude  # noqa: E402
from measure.wave import MeasureError, read_wrdata  # noqa: E402

CHAIN_COLUMNS = ["clock", "fb", "tank_p", "tank_n", "chain_power", "convert_power"]
REFERENCE_COLUMNS = ["ref", "clk", "ref_ok", "vddl", "divide_power", "monitor_power"]
RUNS = {"n31": "presc_n31.dat", "n30": "presc_n30.dat"}
DRIVE = 0.15

# The coupling capacitors of the chain and of cml2cmos settle over about 12 ns,
# and while they do the feedback edge drifts by up to one clock cycle. After 8 ns
# the drift is under a fifth of a clock cycle a period.
SKIP = 8e-9

# edgemon's hold node charges over the first edges, so ok is judged from here on.
MONITOR_SETTLED = 20e-9
RESET_RELEASE = 2.1e-9


def main(arguments):
    folder = Path(arguments[1] if len(arguments) > 1 else os.environ.get("SIGNOFF_DIR", ""))
    if not folder.is_dir():
        print(f"presc: no run folder {str(folder)!r} (give it or set SIGNOFF_DIR)", file=sys.stderr)
        return 2

    figures = {}
    amplitudes = []
    try:
        for name, file in RUNS.items():
            wave = read_wrdata(folder / file, CHAIN_COLUMNS)
            time = wave["time"]
            level = float(wave["fb"].max()) / 2
            figures[f"ratio_{name}"] = period_ratio(time, wave["clock"], wave["fb"], 0.0, level, SKIP)
            figures[f"chain_power_{name}_mw"] = 1e3 * mean_over_time(time[time >= SKIP],
                                                                     wave["chain_power"][time >= SKIP])
            figures[f"cml2cmos_power_{name}_mw"] = 1e3 * mean_over_time(time[time >= SKIP],
                                                                        wave["convert_power"][time >= SKIP])
            amplitudes += [side_amplitude(wave["tank_p"]), side_amplitude(wave["tank_n"])]
        figures["drive_mv"] = 1e3 * check_drive(amplitudes, DRIVE)

        wave = read_wrdata(folder / "reference.dat", REFERENCE_COLUMNS)
        time = wave["time"]
        level = float(np.median(wave["vddl"])) / 2
        figures["div4_ratio"] = division_ratio(time, wave["ref"], wave["clk"], level, level, RESET_RELEASE)
        figures["edgemon_timeout_ns"] = 1e9 * silence_delay(time, wave["ref"], wave["ref_ok"], level)
        figures["edgemon_ok_min_pct"] = 50 * flag_minimum(time, wave["ref"], wave["ref_ok"], level,
                                                          MONITOR_SETTLED) / level
        figures["div4_power_mw"] = 1e3 * mean_over_time(time, wave["divide_power"])
        figures["edgemon_power_mw"] = 1e3 * mean_over_time(time, wave["monitor_power"])
    except MeasureError as error:
        print(f"presc: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
