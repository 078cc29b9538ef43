"""Waveform reading and zero crossings shared by the bench scripts."""

from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


def read_wrdata(path, names):
    """Read an ngspice wrdata file written with the given vectors, one time column each."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path}: no such waveform file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as exc:
        raise MeasureError(f"{path}: unreadable waveform ({exc})") from exc
    if data.shape[0] < 2 or data.shape[1] != 2 * len(names):
        raise MeasureError(f"{path}: expected {2 * len(names)} columns for {names}, found shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    wave = {"time": data[:, 0]}
    for index, name in enumerate(names):
        wave[name] = data[:, 2 * index + 1]
    return wave


def crossings(time, signal, level=0.0, edge="rise"):
    """Times at which signal crosses level, linearly interpolated; edge is rise, fall or both."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float) - level
    if time.shape != signal.shape or time.ndim != 1 or time.size < 2:
        raise MeasureError("time and signal must be equal 1-D arrays of two or more points")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must increase")
    below = signal[:-1] < 0
    above = signal[1:] >= 0
    rising = np.nonzero(below & above)[0]
    falling = np.nonzero(~below & ~above)[0]
    if edge == "rise":
        index = rising
    elif edge == "fall":
        index = falling
    elif edge == "both":
        index = np.sort(np.concatenate([rising, falling]))
    else:
        raise MeasureError(f"edge must be rise, fall or both, not {edge!r}")
    t0, t1 = time[index], time[index + 1]
    s0, s1 = signal[index], signal[index + 1]
    return t0 + (t1 - t0) * (-s0) / (s1 - s0)


def frequency(time, signal, level=0.0, skip=0.0):
    """Mean frequency from rising crossings after time skip."""
    edges = crossings(time, signal, level, "rise")
    edges = edges[edges >= skip]
    if edges.size < 3:
        raise MeasureError(f"only {edges.size} rising crossings after {skip} s, cannot take a frequency")
    return (edges.size - 1) / (edges[-1] - edges[0])
