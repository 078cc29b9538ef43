"""Lock decisions from reference, feedback and oscillator edge times and the pump's charge."""

import re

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


def _values(name, values, size):
    values = np.asarray(values, dtype=float)
    if values.shape != (size,):
        raise MeasureError(f"{name}: expected {size} values, got shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name}: non-finite values")
    return values


# EDGES AND PHASE

def phase_errors(ref_edges, fb_edges):
    """Phase error in degrees at each reference edge that has a feedback edge within half a period.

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


def own_frequency(osc_edges, start, stop):
    """Mean oscillator frequency from whole cycles between start and stop."""
    osc = _edges("oscillator", osc_edges, 2)
    inside = osc[(osc >= start) & (osc <= stop)]
    if inside.size < 10:
        raise MeasureError(f"only {inside.size} oscillator edges between {start:.4g} and {stop:.4g} s")
    return float((inside.size - 1) / (inside[-1] - inside[0]))


def worst(values, target):
    """The value farthest from target, the first of equals."""
    values = np.asarray(values, dtype=float)
    return float(values[np.argmax(np.abs(values - target))])


# RUN COMPLETION

def run_finished(log, stop_time, last_time, tolerance=1e-12):
    """Fail unless the run reached its stop time and ngspice logged no error.

    A run that ngspice cut short or that stepped on through an error decides nothing, so it raises.
    A deck that pauses with stop is logged as interrupted, so only the time it reached counts.
    """
    if not isinstance(log, str) or not log.strip():
        raise MeasureError("no ngspice log")
    bad = [line.strip() for line in log.splitlines()
           if re.match(r"\s*(error|fatal)\b", line, re.I)
           or re.search(r"timestep too small|singular matrix|no convergence", line, re.I)]
    if bad:
        raise MeasureError(f"ngspice reported: {bad[:3]}")
    if not np.isfinite(last_time) or last_time < stop_time - tolerance:
        raise MeasureError(f"the run ended at {last_time:.6g} s, before its stop time {stop_time:.6g} s")


# SETTLED LOCK

def decide(ref_edges, fb_edges, osc_edges, ratio, band_deg=1.0, count=32, max_offset_deg=30.0,
           ratio_tolerance=0.02, max_drift_deg=0.5):
    """Settled lock over the last count reference cycles.

    The loop is locked when the phase error stays within band_deg of its mean, that mean is under
    max_offset_deg, the straight line through the errors moves by no more than max_drift_deg over
    the window, and every reference cycle holds ratio oscillator cycles within ratio_tolerance.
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

    # A steady ramp fits inside the band over a short window, so its slope is held on its own.
    slope = float(np.polyfit(np.arange(last.size), last, 1)[0])
    drift = slope * count
    worst_ratio = worst(ratios, ratio)
    checks = dict(spread=spread <= band_deg, offset=abs(mean) <= max_offset_deg,
                  drift=abs(drift) <= max_drift_deg, ratio=abs(worst_ratio - ratio) <= ratio_tolerance)
    return dict(
        locked=int(all(checks.values())),
        failed=[name for name, good in checks.items() if not good],
        static_error_deg=mean,
        spread_deg=spread,
        drift_deg=drift,
        cycles_per_reference=worst_ratio,
        period=period,
    )


# TEN CYCLES STARTED IN LOCK

def free_running_errors(start_deg, own_hz, ratio, period, cycles):
    """Phase error at each reference edge if the pump did nothing, from the oscillator's own frequency."""
    if own_hz <= 0 or period <= 0 or ratio <= 0:
        raise MeasureError("frequency, period and ratio must be positive")
    drift = 360.0 * (ratio / (own_hz * period) - 1.0)
    return start_deg + drift * np.arange(cycles + 1)


def ten_cycle_decision(ref_edges, fb_edges, osc_edges, charge, predicted_deg, own_hz, ratio, icp,
                       cycles=10, follow=0.5, floor_deg=0.5, count_tolerance=0.5, feedback_tolerance=0.25,
                       charge_tolerance=0.3):
    """Decide a short transistor run started in lock against the model's prediction.

    charge is the net pump charge into the filter in each reference cycle (C, positive raises
    vctrl) and predicted_deg the model's phase error at each of the cycles + 1 reference edges, from
    the measured starting error and own frequency. The correction is the departure from the
    free-running path. Every measured error must lie within follow times the predicted correction
    plus floor_deg of the prediction, and the first cycle's charge must have the sign of the
    starting error and lie within charge_tolerance (a share) of icp times the starting time error.
    """
    ref = _edges("reference", ref_edges, cycles + 1)[:cycles + 1]
    fb = _edges("feedback", fb_edges, 2)
    times, errors, period = phase_errors(ref, fb)
    if times.size != cycles + 1:
        raise MeasureError(f"only {times.size} of {cycles + 1} reference edges have a feedback edge")
    charge = _values("charge", charge, cycles)
    predicted = _values("prediction", predicted_deg, cycles + 1)
    if icp <= 0:
        raise MeasureError("the pump current must be positive")

    # Counts
    counts = cycles_per_reference(osc_edges, ref)
    inside = fb[(fb > ref[0]) & (fb < ref[-1])]
    feedback_counts = cycles_per_reference(osc_edges, inside)
    count_ok = bool(np.all(np.abs(counts - ratio) < count_tolerance)
                    and np.all(np.abs(feedback_counts - ratio) < feedback_tolerance))

    # First cycle's charge
    expected = icp * errors[0] / 360.0 * period
    charge_ratio = charge[0] / expected if expected != 0 else float("nan")
    charge_ok = bool(np.isfinite(charge_ratio) and abs(charge_ratio - 1) <= charge_tolerance)

    # Phase errors against the prediction
    free = free_running_errors(errors[0], own_hz, ratio, period, cycles)
    measured_correction = errors - free
    predicted_correction = predicted - free
    allowed = follow * np.abs(predicted_correction) + floor_deg
    departure = np.abs(errors - predicted)
    follow_ok = bool(np.all(departure <= allowed))
    return dict(
        passed=int(count_ok and charge_ok and follow_ok),
        count_ok=int(count_ok),
        charge_ok=int(charge_ok),
        follow_ok=int(follow_ok),
        errors=errors,
        predicted=predicted,
        free=free,
        counts=counts,
        feedback_counts=feedback_counts,
        count_worst=worst(counts, ratio),
        feedback_count_worst=worst(feedback_counts, ratio),
        charge_ratio=float(charge_ratio),
        correction_deg=float(measured_correction[-1]),
        predicted_correction_deg=float(predicted_correction[-1]),
        worst_departure_deg=float(departure[np.argmax(departure - allowed)]),
        period=period,
    )


# BALANCE AND START

def balance_decision(static_deg, balance_deg, start_deg, commanded_deg, tolerance_deg=1.5, applied_share=0.5):
    """Whether a settled loop holds the detector's balance and has corrected the error that it started from.

    static_deg is the loop's mean error in lock, balance_deg the zero-charge skew of the same pfd and
    pump at the corner, start_deg the error at the first reference edge of the run and commanded_deg
    the error that the bench set there. The start counts only when it lies on the commanded side of
    the balance by at least applied_share of the commanded error.
    """
    values = np.array([static_deg, balance_deg, start_deg, commanded_deg], dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasureError("non-finite static error, balance or start")
    if commanded_deg == 0:
        raise MeasureError("a start at zero error shows no correction")
    offset = float(static_deg - balance_deg)
    start_offset = float(start_deg - balance_deg)
    at_balance = abs(offset) <= tolerance_deg
    applied = np.sign(start_offset) == np.sign(commanded_deg) and abs(start_offset) >= applied_share * abs(commanded_deg)
    return dict(locked=int(at_balance and applied), at_balance=int(at_balance), start_applied=int(applied),
                offset_deg=offset, start_offset_deg=start_offset)
