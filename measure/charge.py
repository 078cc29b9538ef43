"""A reference cycle's net pump charge and a pulse's width, as every bench takes them."""

import math

import numpy as np

from measure.wave import MeasureError, crossings

# A cycle runs from a quarter period before its reference edge to three quarters after, so that a
# pulse started by an early fb edge at 30 degrees and its tail both fall inside the cycle.
LEAD = 0.25
LAG = 0.75


def cycle_bounds(edges, period):
    edges = np.atleast_1d(np.asarray(edges, dtype=float))
    if not period > 0:
        raise MeasureError(f"the period must be positive, not {period}")
    return edges - LEAD * period, edges + LAG * period


def integral_to(time, current, points):
    """Integral of a piecewise-linear current from the record's start to each point."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    points = np.asarray(points, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or time.size < 2:
        raise MeasureError("time and current must be equal 1-D arrays of two or more points")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must increase")
    if np.any(points < time[0]) or np.any(points > time[-1]):
        raise MeasureError("a cycle lies outside the record")
    total = np.concatenate([[0.0], np.cumsum(np.diff(time) * 0.5 * (current[1:] + current[:-1]))])
    index = np.clip(np.searchsorted(time, points, side="right") - 1, 0, time.size - 2)
    at_point = np.interp(points, time, current)
    return total[index] + (points - time[index]) * 0.5 * (current[index] + at_point)


def cycle_charges(time, current, edges, period):
    """Net charge of each reference cycle, current positive into the filter."""
    start, stop = cycle_bounds(edges, period)
    return integral_to(time, current, stop) - integral_to(time, current, start)


def pulse_widths(time, signal, level, start=-math.inf, stop=math.inf, polarity="high"):
    """Width of each pulse of the given polarity that starts between start and stop."""
    if polarity not in ("high", "low"):
        raise MeasureError(f"polarity must be high or low, not {polarity!r}")
    begins = crossings(time, signal, level, "rise" if polarity == "high" else "fall")
    ends = crossings(time, signal, level, "fall" if polarity == "high" else "rise")
    widths = []
    for begin in begins[(begins >= start) & (begins < stop)]:
        later = ends[ends > begin]
        if later.size:
            widths.append(later[0] - begin)
    return np.array(widths)


def pulse_width(time, signal, level, start=-math.inf, stop=math.inf, polarity="high"):
    """Mean width of the whole pulses that start between start and stop."""
    widths = pulse_widths(time, signal, level, start, stop, polarity)
    if widths.size == 0:
        raise MeasureError("no whole pulse in the window")
    return float(np.mean(widths))
