#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.divider import division_ratio, duty_cycle, input_capacitance, silence_delay  # noqa: E402
from measure.wave import MeasureError, read_wrdata  # noqa: E402

COLUMNS = ["clock", "fb", "divided", "ok", "chain_power", "convert_power", "divide_power",
           "monitor_power", "input", "input_current"]
RUNS = {"n31": ("presc_n31.dat", 10.85e9), "n30": ("presc_n30.dat", 10.50e9)}

# The coupling capacitors of the chain and of cml2cmos settle over about 12 ns,
# and while they do the feedback edge drifts by up to one clock cycle.
SKIP = 14e-9


def mean_over(time, values, start):
    inside = time >= start
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"no samples after {start:.3e} s")
    return float(np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def clocked(wave):
    """The part of a run before the drive stops, ending 1 ns before the clock last reaches half its peak."""
    size = np.abs(wave["clock"])
    active = np.nonzero(size > 0.5 * size.max())[0]
    if active.size < 2 or size.max() < 0.05:
        raise MeasureError("clock: no drive")
    keep = wave["time"] <= wave["time"][active[-1]] - 1e-9
    return {name: values[keep] for name, values in wave.items()}


def run_figures(wave, level, frequency):
    wave = clocked(wave)
    time = wave["time"]
    return [
        ("ratio", "", division_ratio(time, wave["clock"], wave["fb"], 0.0, level, SKIP)),
        ("duty", "pct", 100 * duty_cycle(time, wave["fb"], level, SKIP)),
        ("input_capacitance", "ff",
         1e15 * input_capacitance(time, wave["input"], wave["input_current"], frequency, SKIP)),
        ("chain_power", "mw", 1e3 * mean_over(time, wave["chain_power"], SKIP)),
        ("cml2cmos_power", "mw", 1e3 * mean_over(time, wave["convert_power"], SKIP)),
        ("div4_power", "mw", 1e3 * mean_over(time, wave["divide_power"], SKIP)),
        ("edgemon_power", "mw", 1e3 * mean_over(time, wave["monitor_power"], SKIP)),
        ("edgemon_ok", "v", float(wave["ok"][time >= time[-1] - 1e-9].min())),
    ]


def main(arguments):
    folder = Path(arguments[1] if len(arguments) > 1 else os.environ.get("SIGNOFF_DIR", ""))
    if not folder.is_dir():
        print(f"presc: no run folder {str(folder)!r} (give it or set SIGNOFF_DIR)", file=sys.stderr)
        return 2

    try:
        waves = {name: read_wrdata(folder / file, COLUMNS) for name, (file, _) in RUNS.items()}
        level = float(waves["n31"]["fb"].max()) / 2
        results = {name: run_figures(waves[name], level, frequency) for name, (_, frequency) in RUNS.items()}

        # div4 is read from reset release, since it needs two slow periods.
        wave = waves["n31"]
        div4_ratio = division_ratio(wave["time"], wave["fb"], wave["divided"], level, level, 2.5e-9)

        # The n30 run stops its drive, and edgemon must notice.
        wave = waves["n30"]
        timeout = silence_delay(wave["time"], wave["fb"], wave["ok"], level)
    except MeasureError as error:
        print(f"presc: {error}", file=sys.stderr)
        return 1

    for name, figures in results.items():
        for stem, unit, value in figures:
            print(f"{stem}_{name}{'_' + unit if unit else ''} = {value:.3f}")
    print(f"div4_ratio = {div4_ratio:.3f}")
    print(f"edgemon_timeout_ns = {timeout * 1e9:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
