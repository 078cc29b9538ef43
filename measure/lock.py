"""Lock decision from reference, feedback and oscillator edge times."""

import numpy as np

from measure.wave import MeasureError


def _edges(name, values, least):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < least:
        raise MeasureError(f"{name}: need at least {least} edge times, got {values.size if values.ndim == 1 else values.shape}")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name}: non-finite edge times")
    if np.any(np.diff(values) <= 0):
        raise MeasureError(f"{name}: edge times must increase")
    return values


def phase_errors(ref_edges, fb_edges):
    """Phase error in degrees of the reference at each reference edge that has a feedback edge near it.

    Positive means the reference leads, so the pump must speed the oscillator up.
    """
    ref = _edges("reference", ref_edges, 3)
    fb = _edges("feedback", fb_edges, 2)
    period = float(np.median(np.diff(ref)))
    nearest = np.clip(np.searchsorted(fb, ref), 1, fb.size - 1)
    before, after = fb[nearest - 1], fb[nearest]
    pick = np.where(np.abs(before - ref) <= np.abs(after - ref), before, after)
    keep = np.abs(pick - ref) < period / 2
    if np.count_nonzero(keep) < 2:
        raise MeasureError("fewer than two reference edges have a feedback edge within half a period")
    return ref[keep], 360.0 * (pick[keep] - ref[keep]) / period, period


def cycles_between(osc_edges, start, stop):
    """Oscillator cycles from start to stop, counting the fraction of a cycle at each end."""
    osc = _edges("oscillator", osc_edges, 2)
    if start < osc[0] or stop > osc[-1] or stop <= start:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s is not covered by the oscillator edges")
    index = np.arange(osc.size, dtype=float)
    return float(np.interp(stop, osc, index) - np.interp(start, osc, index))


def cycles_per_reference(osc_edges, ref_edges):
    """Oscillator cycles in each reference cycle."""
    ref = _edges("reference", ref_edges, 2)
    return np.array([cycles_between(osc_edges, a, b) for a, b in zip(ref[:-1], ref[1:])])


def settling_time(times, errors, band_deg, final_deg=None):
    """First time after which the phase error stays within band_deg of its final value."""
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.size != errors.size or times.size < 2:
        raise MeasureError("times and errors must be equal arrays of two or more values")
    final = errors[-1] if final_deg is None else final_deg
    outside = np.nonzero(np.abs(errors - final) > band_deg)[0]
    if outside.size == 0:
        return float(times[0])
    if outside[-1] == times.size - 1:
        return float("inf")
    return float(times[outside[-1] + 1])


def decide(ref_edges, fb_edges, osc_edges, ratio, band_deg=1.0, count=32, max_offset_deg=30.0, ratio_tolerance=0.02):
    """Lock decision over the last count reference cycles.

    The loop is locked when the phase error stays within band_deg of its mean there, that mean is
    under max_offset_deg, and every reference cycle holds ratio oscillator cycles within
    ratio_tolerance.
    """
    if count < 2:
        raise MeasureError("count must be at least 2 cycles")
    times, errors, period = phase_errors(ref_edges, fb_edges)
    if errors.size < count + 1:
        raise MeasureError(f"only {errors.size} reference cycles with a feedback edge, the decision needs {count + 1}")
    last_times, last = times[-count - 1:], errors[-count - 1:]
    ratios = cycles_per_reference(osc_edges, last_times)
    mean = float(np.mean(last))
    spread = float(np.max(np.abs(last - mean)))
    worst_ratio = float(ratios[np.argmax(np.abs(ratios - ratio))])
    locked = spread <= band_deg and abs(mean) <= max_offset_deg and abs(worst_ratio - ratio) <= ratio_tolerance
    return dict(
        locked=int(locked),
        static_error_deg=mean,
        spread_deg=spread,
        cycles_per_reference=worst_ratio,
        settling_time=settling_time(times, errors, band_deg, mean),
        period=period,
    )
