"""Whole-chip supply power over the last whole reference cycles of the power bench."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.power import cycle_window, supply_power  # noqa: E402
from measure.wave import MeasureError, frequency, read_wrdata  # noqa: E402

# the oscillator needs the first reference cycles to reach its amplitude
CYCLES = 4


def figures(folder, vdd, vddl):
    wave = read_wrdata(Path(folder) / "power.dat", ["ref", "idd", "iddl", "tp", "tn"])
    time = wave["time"]
    start, end = cycle_window(time, wave["ref"], 0.5 * vddl, CYCLES)
    vdd_mw = supply_power(time, vdd, wave["idd"], start, end) * 1e3
    vddl_mw = supply_power(time, vddl, wave["iddl"], start, end) * 1e3
    differential = wave["tp"] - wave["tn"]
    window = time >= start
    oscillator_ghz = frequency(time[window], differential[window]) * 1e-9
    amplitude = 0.5 * float(np.ptp(differential[window]))
    # The total includes lo_ctrl, whose gate netlist does not exist yet, so only the analog part is printed.
    return {
        "analog_mw": vdd_mw + vddl_mw,
        "vdd_mw": vdd_mw,
        "vddl_mw": vddl_mw,
        "oscillator_ghz": oscillator_ghz,
        "tank_peak_diff_v": amplitude,
    }


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        vddl = float(os.environ["SIGNOFF_VDDL"])
    except (KeyError, ValueError) as exc:
        print(f"power: missing or bad environment ({exc})", file=sys.stderr)
        return 2
    try:
        result = figures(folder, vdd, vddl)
    except MeasureError as exc:
        print(f"power: {exc}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
