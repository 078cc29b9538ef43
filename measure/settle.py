"""Settling time of a waveform to a band around its final value."""

import numpy as np

from measure.wave import MeasureError, crossings


def final_value(time, signal, window):
    """Mean of the signal over the last window seconds of the run."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    tail = time >= time[-1] - window
    if np.count_nonzero(tail) < 2:
        raise MeasureError(f"fewer than two points in the last {window} s")
    return float(np.mean(signal[tail]))


def settling_time(time, signal, start, band=0.01, window=None, final=None):
    """Time from start until the signal stays within band (relative) of its final value.

    The final value is the mean over the last window seconds unless given. Over that window the
    signal must lie inside the band and move by less than half of it, else it has not settled in
    the run and MeasureError is raised.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 3:
        raise MeasureError("time and signal must be equal 1-D arrays of three or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasureError("non-finite samples")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must increase")
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"start {start} s lies outside the run ({time[0]} to {time[-1]} s)")
    if band <= 0:
        raise MeasureError("band must be positive")
    if window is None:
        window = 0.1 * (time[-1] - start)
    if final is None:
        final = final_value(time, signal, window)
    if final == 0:
        raise MeasureError("final value is zero, a relative band has no width")
    limit = abs(final) * band
    error = np.abs(signal - final)

    tail = time >= time[-1] - window
    if np.any(error[tail] > limit) or np.ptp(signal[tail]) > 0.5 * limit:
        raise MeasureError(f"still outside {band:.1%} of {final:.6g} in the last {window:.3g} s of the run")
    outside = np.nonzero((error > limit) & (time >= start))[0]
    if outside.size == 0:
        return 0.0

    # interpolate the last exit from the band
    last = outside[-1]
    deviation = signal - final
    edge = final + limit if deviation[last] > 0 else final - limit
    segment = slice(last, last + 2)
    direction = "fall" if deviation[last] > 0 else "rise"
    entry = crossings(time[segment], signal[segment], edge, direction)
    settled = entry[0] if entry.size else time[last + 1]
    return float(settled - start)


def edge_time(time, signal, level):
    """First rising crossing of level, taken as the start of a settling measurement."""
    edges = crossings(time, signal, level, "rise")
    if edges.size == 0:
        raise MeasureError(f"the signal never rises through {level}")
    return float(edges[0])
