"""Reference spur at lock from the pump bench, which runs over the mismatch samples.

The deck holds the loop blocks at the oscillator's lock voltage, reads the converter's delay after
the warm-up, sweeps fb through the balance one cycle a skew, and runs the lock cycles at the balance
with the filter free. This script gives the deck its lock voltage (--vlock) and its balance
(--balance) between those steps, and the figures after the run.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from measure.detector import (REFERENCE, balance_skew, converter_delay, cycle_edges, lock_cycles, lock_figures,
                              lock_point, skew_charges)
from measure.pump_charge import bias_currents
from measure.wave import MeasureError, read_wrdata

WARM_CYCLES = 8
# fb against ref at the pfd, one reference cycle each, as the deck's balance sweep sets them
BALANCE_SKEWS_PS = (-60, -40, -25, -15, -5, 0, 5, 15, 25, 40, 60)
RIPPLE_CYCLES = 3


# RIPPLE AND SPUR

def tone_amplitude(time, signal, tone, cycles):
    """Amplitude of the component at tone (Hz) over the last whole cycles, a linear drift removed."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 2:
        raise MeasureError("time and signal must be equal arrays of two or more points")
    if cycles < 1:
        raise MeasureError("need at least one whole cycle")
    span = cycles / tone
    start = time[-1] - span
    if start < time[0]:
        raise MeasureError(f"record of {(time[-1] - time[0]) * 1e9:.2f} ns is shorter than {cycles} cycles")
    points = 256 * cycles
    grid = start + np.arange(points) * span / points
    samples = np.interp(grid, time, signal)
    # offset, drift, the tone and its harmonics fitted together, because a line fitted alone takes
    # part of the tone and the harmonics leak into it through the line
    angle = 2 * math.pi * tone * (grid - start)
    columns = [np.ones(points), (grid - start) / span]
    for harmonic in range(1, 6):
        columns += [np.cos(harmonic * angle), np.sin(harmonic * angle)]
    basis = np.column_stack(columns)
    coefficients, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return float(math.hypot(coefficients[2], coefficients[3]))


def spur_dbc(kvco, amplitude, reference=REFERENCE):
    """Spur at the LO from vctrl ripple, narrowband FM at the oscillator less 6 dB for the divide by 2."""
    if kvco <= 0 or reference <= 0:
        raise MeasureError("oscillator gain and reference frequency must be positive")
    if amplitude <= 0:
        raise MeasureError("ripple amplitude must be positive")
    return 20 * math.log10(kvco * amplitude / (2 * reference)) - 6.0


# BALANCE SWEEP

def sweep_rows(folder):
    """fb against ref at the pfd and the net charge of each cycle of the balance sweep."""
    wave = read_wrdata(Path(folder) / "balance.dat", ["ref", "fb", "pump"])
    time = wave["time"]
    supply = float(np.max(wave["ref"]))
    if supply < 0.5:
        raise MeasureError("ref never rises in the balance sweep")
    edges = cycle_edges(time, wave["ref"], wave["fb"], supply / 2, len(BALANCE_SKEWS_PS), warm=WARM_CYCLES)
    return skew_charges(time, wave["pump"], edges, range(len(edges)), "balance sweep cycle")


# WHOLE BENCH

def evaluate(folder):
    folder = Path(folder)
    if (folder / "failed.txt").exists():
        raise MeasureError(f"{folder}: the deck reports a failed measure")
    lock = lock_point(folder)
    figures = lock_figures(lock)
    figures["fb_delay_ps"] = converter_delay(folder) * 1e12
    cp_bias, c2c_bias = bias_currents(folder)
    figures["cp_bias_ua"] = cp_bias * 1e6
    figures["c2c_bias_ua"] = c2c_bias * 1e6
    figures["balance_skew_ps"] = balance_skew(sweep_rows(folder)) * 1e12

    wave = read_wrdata(folder / "ripple.dat", ["vctrl", "ref", "fb", "pump", "up", "dn"])
    time = wave["time"]
    supply = float(np.max(wave["ref"]))
    if supply < 0.5:
        raise MeasureError("ref never rises in the lock run")
    rows = lock_cycles(time, wave["ref"], wave["fb"], wave["pump"], supply / 2, RIPPLE_CYCLES)
    figures["lock_skew_ps"] = float(np.mean(rows[:, 0])) * 1e12
    figures["lock_charge_fc"] = float(np.mean(rows[:, 1])) * 1e15
    amplitude = tone_amplitude(time, wave["vctrl"], REFERENCE, RIPPLE_CYCLES)
    figures["ripple_uv"] = amplitude * 1e6
    figures["spur_dbc"] = spur_dbc(lock["kvco"], amplitude)
    return figures


def main(argv):
    try:
        if len(argv) > 1 and argv[1] in ("--vlock", "--balance"):
            if len(argv) != 3:
                raise MeasureError(f"{argv[1]} takes one folder")
            folder = Path(argv[2])
            if argv[1] == "--vlock":
                value = f"{lock_point(folder)['vlock']:.5f}"
                (folder / "vlock.txt").write_text(value + "\n")
                print(f"vlock = {value}")
            else:
                value = f"{balance_skew(sweep_rows(folder)):.6g}"
                (folder / "balance.txt").write_text(value + "\n")
                print(f"balance = {value}")
            return 0
        folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
        figures = evaluate(folder)
    except MeasureError as exc:
        print(f"spur: {exc}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
