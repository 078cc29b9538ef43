"""Reference spur, static phase error and pump mismatch from the pump bench's files."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from measure.wave import MeasureError, crossings, frequency, read_wrdata

REFERENCE = 350e6
SETTLE = 0.6e-9


def read_rows(path, columns):
    """Rows of a whitespace table with a header line, as floats."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or len(lines[0]) != columns:
        raise MeasureError(f"{path}: expected a header of {columns} names")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != columns:
            raise MeasureError(f"{path}:{number}: expected {columns} values, found {len(fields)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as exc:
            raise MeasureError(f"{path}:{number}: not a number ({exc})") from exc
        if not all(math.isfinite(value) and abs(value) < 1e20 for value in values):
            raise MeasureError(f"{path}:{number}: value out of range, a measure failed")
        rows.append(values)
    if not rows:
        raise MeasureError(f"{path}: no rows")
    return np.array(rows)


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


def static_phase(time, ref, fb, level, skip=0.0):
    """Mean delay of fb's rising edges after ref's, in seconds, over edges after skip."""
    ref_edges = crossings(time, ref, level, "rise")
    fb_edges = crossings(time, fb, level, "rise")
    ref_edges = ref_edges[ref_edges >= skip]
    if ref_edges.size < 1 or fb_edges.size < 1:
        raise MeasureError("no ref or fb edges to compare")
    delays = []
    for edge in ref_edges:
        nearest = fb_edges[np.argmin(np.abs(fb_edges - edge))]
        if abs(nearest - edge) < 0.5 / REFERENCE:
            delays.append(nearest - edge)
    if not delays:
        raise MeasureError("no fb edge within half a reference cycle of a ref edge")
    return float(np.mean(delays))


def pulse_width(time, signal, level, skip=0.0):
    """Mean width of the high pulses that start after skip."""
    rises = crossings(time, signal, level, "rise")
    falls = crossings(time, signal, level, "fall")
    widths = []
    for rise in rises[rises >= skip]:
        later = falls[falls > rise]
        if later.size:
            widths.append(later[0] - rise)
    if not widths:
        raise MeasureError("no whole pulse after the skip time")
    return float(np.mean(widths))


def mismatch_pct(up, down):
    return 200.0 * (up - down) / (up + down)


def worst(values):
    """The value of largest magnitude, sign kept."""
    values = list(values)
    if not values:
        raise MeasureError("no values to pick the worst from")
    return max(values, key=abs)


def balance_skew(rows):
    """Skew at which the charge of one cycle changes sign, linear between the bracketing pair."""
    rows = rows[np.argsort(rows[:, 0])]
    for (skew0, charge0), (skew1, charge1) in zip(rows[:-1], rows[1:]):
        if charge0 * charge1 <= 0 and charge0 != charge1:
            return float(skew0 - charge0 * (skew1 - skew0) / (charge1 - charge0))
    raise MeasureError("the charge does not change sign over the balance cycles")


def oscillator_gain(folder):
    """Frequencies at the two tuning voltages and the gain between them, after the start-up."""
    tune = read_rows(folder / "tune.txt", 2)
    low, high = tune[0]
    if high <= low:
        raise MeasureError(f"tuning voltages out of order ({low} V, {high} V)")
    frequencies = []
    for name in ("oscillator_low.dat", "oscillator_high.dat"):
        wave = read_wrdata(folder / name, ["tp", "tn"])
        frequencies.append(frequency(wave["time"], wave["tp"] - wave["tn"], 0.0, SETTLE))
    return frequencies[0], frequencies[1], (frequencies[1] - frequencies[0]) / (high - low)


def evaluate(folder):
    folder = Path(folder)
    if (folder / "failed.txt").exists():
        raise MeasureError(f"{folder}: the deck reports a failed measure")
    currents = read_rows(folder / "currents.txt", 3)
    charges = read_rows(folder / "charges.txt", 2)
    far = read_rows(folder / "far.txt", 2)
    wave = read_wrdata(folder / "ripple.dat", ["vctrl", "ref", "fb", "pump", "up", "dn"])

    figures = {}
    if currents.shape[0] != 3:
        raise MeasureError(f"expected pump currents at three held vctrl values, found {currents.shape[0]}")
    currents = currents[np.argsort(currents[:, 0])]
    mismatches = []
    for name, (held, up, down) in zip(("low", "mid", "high"), currents):
        if up <= 0 or down >= 0:
            raise MeasureError(f"pump currents of the wrong sign at vctrl {held} V (up {up:.3g} A, down {down:.3g} A)")
        figures[f"mismatch_{name}_pct"] = mismatch_pct(up, -down)
        mismatches.append(figures[f"mismatch_{name}_pct"])
        if name == "mid":
            figures["icp_up_ua"] = up * 1e6
            figures["icp_down_ua"] = -down * 1e6
    figures["mismatch_worst_pct"] = worst(mismatches)

    figures["balance_skew_ps"] = balance_skew(charges) * 1e12
    figures["far_width_ps"] = (far[0, 1] - far[0, 0]) * 1e12
    if figures["far_width_ps"] <= 0:
        raise MeasureError("far rose before up")

    time = wave["time"]
    supply = float(np.max(wave["ref"]))
    if supply < 0.5:
        raise MeasureError("ref never rises in the ripple run")
    last = time[-1] - 3 / REFERENCE
    delay = static_phase(time, wave["ref"], wave["fb"], supply / 2, skip=last)
    figures["static_phase_ps"] = delay * 1e12
    figures["static_phase_deg"] = delay * REFERENCE * 360
    figures["up_pulse_ps"] = pulse_width(time, wave["up"], supply / 2, last) * 1e12
    figures["dn_pulse_ps"] = pulse_width(time, wave["dn"], supply / 2, last) * 1e12

    f_low, f_high, kvco = oscillator_gain(folder)
    figures["vco_low_ghz"] = f_low / 1e9
    figures["vco_high_ghz"] = f_high / 1e9
    figures["kvco_mhz_per_v"] = kvco / 1e6
    if kvco <= 0:
        raise MeasureError(f"oscillator gain {kvco / 1e6:.1f} MHz/V is not positive")

    amplitude = tone_amplitude(time, wave["vctrl"], REFERENCE, 3)
    figures["ripple_uv"] = amplitude * 1e6
    figures["spur_dbc"] = spur_dbc(kvco, amplitude)
    return figures


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = evaluate(folder)
    except MeasureError as exc:
        print(f"spur: {exc}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
