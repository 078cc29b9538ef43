"""Average supply power over whole cycles of a clock."""

import numpy as np

from measure.wave import MeasureError, crossings


def cycle_window(time, clock, level, cycles):
    """Start and end of the last given number of whole clock cycles, between rising crossings."""
    if cycles < 1:
        raise MeasureError("at least one whole cycle is needed")
    edges = crossings(time, clock, level, "rise")
    if edges.size < cycles + 1:
        raise MeasureError(f"only {edges.size} rising clock edges, {cycles + 1} needed for {cycles} cycles")
    return float(edges[-cycles - 1]), float(edges[-1])


def window_mean(time, signal, start, end):
    """Time average of a piecewise linear signal between start and end."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise MeasureError("time and signal must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasureError("non-finite samples")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must increase")
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"window {start} to {end} s lies outside the run ({time[0]} to {time[-1]} s)")
    inside = (time > start) & (time < end)
    grid = np.concatenate([[start], time[inside], [end]])
    values = np.interp(grid, time, signal)
    return float(np.trapezoid(values, grid) / (end - start))


def supply_power(time, voltage, current, start, end):
    """Power delivered by a source over a window, from ngspice's current (negative when it delivers)."""
    voltage = np.broadcast_to(np.asarray(voltage, dtype=float), np.shape(current))
    return -window_mean(time, voltage * np.asarray(current, dtype=float), start, end)


def total_power(parts):
    """Sum of named power figures, each of which must be power drawn.

    A part at or below zero means a source whose current sign is the wrong way round, or a rail that
    was not measured, so it fails.
    """
    if not parts:
        raise MeasureError("no power figure to add")
    for name, value in parts.items():
        value = float(value)
        if not np.isfinite(value) or value <= 0:
            raise MeasureError(f"{name} power is {value:.4g} W, so it delivers power or its current sign is swapped")
    return float(sum(parts.values()))
