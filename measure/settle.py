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


# PHASE STEP OF THE LOOP

def step_settling(times, errors, step_time, cycles, band_deg=0.3, window=32, max_drift_deg=0.1):
    """Settling of a loop's phase error, sampled at each reference edge, after a reference step.

    The origin is the first reference edge after step_time and the target is the mean error over the
    window edges before the step. The record is cut to exactly cycles edges from the origin, so that
    two responses compared on one cycles are judged over the same length. A target or a record end
    whose straight-line drift over window cycles reaches max_drift_deg is not static, and raises.
    Returns the settle time from the origin in seconds, the cycle of the first crossing of the target
    (interpolated, None if the error never crosses it) and the peak overshoot beyond it in degrees.
    """
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.ndim != 1 or times.shape != errors.shape:
        raise MeasureError("times and errors must be equal 1-D arrays")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(errors)) and np.isfinite(step_time)):
        raise MeasureError("non-finite times, errors or step time")
    if np.any(np.diff(times) <= 0):
        raise MeasureError("reference edge times must increase")
    if window < 2 or cycles < window + 2:
        raise MeasureError(f"a record of {cycles} cycles cannot hold a {window}-cycle window and a response")

    before = np.nonzero(times < step_time)[0]
    after = np.nonzero(times >= step_time)[0]
    if before.size < window:
        raise MeasureError(f"{before.size} reference edges before the step, the static error needs {window}")
    if after.size < cycles:
        raise MeasureError(f"{after.size} reference edges after the step, shorter than the {cycles}-cycle record")
    static = float(np.mean(errors[before[-window:]]))
    drift_before = _drift(errors[before[-window:]], window)
    if abs(drift_before) >= max_drift_deg:
        raise MeasureError(f"the static error drifts by {drift_before:.3f} degrees over the {window} cycles before "
                           f"the step, {max_drift_deg} at most")

    record = after[:cycles]
    origin = times[record[0]]
    elapsed = times[record] - origin
    deviation = errors[record] - static
    drift_after = _drift(deviation[-window:], window)
    if abs(drift_after) >= max_drift_deg:
        raise MeasureError(f"the error drifts by {drift_after:.3f} degrees over the last {window} of {cycles} cycles "
                           f"after the step, {max_drift_deg} at most, so the record is too short")

    # settle time, interpolated at the last exit from the band
    outside = np.nonzero(np.abs(deviation) > band_deg)[0]
    if outside.size and outside[-1] == cycles - 1:
        raise MeasureError(f"the error is still {deviation[-1]:+.3f} degrees from its static error at the end "
                           f"of the record, outside {band_deg}")
    if outside.size == 0:
        settled = 0.0
    else:
        last = outside[-1]
        edge = np.copysign(band_deg, deviation[last])
        share = (deviation[last] - edge) / (deviation[last] - deviation[last + 1])
        settled = float(elapsed[last] + share * (elapsed[last + 1] - elapsed[last]))

    # first crossing and the overshoot beyond it
    sign = np.sign(deviation[0])
    if sign == 0:
        raise MeasureError("the first error after the step equals the static error, the step has no direction")
    crossed = np.nonzero(sign * deviation <= 0)[0]
    if crossed.size == 0:
        crossing, overshoot = None, 0.0
    else:
        index = crossed[0]
        crossing = float(index - 1 + deviation[index - 1] / (deviation[index - 1] - deviation[index]))
        overshoot = float(max(0.0, np.max(-sign * deviation[index:])))
    return dict(settle_time=settled, origin=float(origin), static_error_deg=static, zero_crossing_cycle=crossing,
                overshoot_deg=overshoot, drift_before_deg=drift_before, drift_after_deg=drift_after,
                cycles=cycles, first_deviation_deg=float(deviation[0]))


def _drift(values, window):
    """Change of the straight line through values over window cycles."""
    return float(np.polyfit(np.arange(values.size), values, 1)[0] * window)


# AVERAGED RESPONSE

def moving_average(values, cycles=4):
    """Trailing mean over cycles samples, one value from the cycles-th sample on."""
    values = np.asarray(values, dtype=float)
    if cycles < 1 or values.ndim != 1 or values.size < cycles:
        raise MeasureError(f"a {cycles}-cycle average needs a 1-D record of at least {cycles} samples")
    return np.convolve(values, np.ones(cycles) / cycles, mode="valid")


def averaged_settling(times, errors, step_time, cycles, average=4, **options):
    """step_settling on the trailing average of the errors over average cycles.

    The average removes a pattern that repeats every average cycles. It lags a ramp by
    (average - 1) / 2 cycles, which is taken off the crossing so that it reads on the raw record's clock.
    """
    times = np.asarray(times, dtype=float)
    smooth = moving_average(errors, average)
    response = step_settling(times[average - 1:], smooth, step_time, cycles, **options)
    if response["zero_crossing_cycle"] is not None:
        response["zero_crossing_cycle"] -= (average - 1) / 2
    return response


def crossing_difference_pct(run, model):
    """The model's first zero crossing against the run's, in percent of the run's."""
    if run is None or model is None:
        raise MeasureError("a response that never crosses its static error gives no crossing to compare")
    if not run > 0:
        raise MeasureError(f"the run's crossing at cycle {run:.3g} gives no base for the comparison")
    return 100 * abs(model - run) / run


# RECORD LENGTH

def tail_time_constant(deviation, high_deg=1.0, low_deg=0.01, least=10):
    """Time constant in cycles and amplitude at the step of the slowest decay of a step response.

    deviation is the error against its static error at each cycle from the step. The fit is a
    straight line through log|deviation| over the cycles after it last exceeds high_deg and after
    its last change of sign there, up to where it first falls under low_deg.
    """
    deviation = np.asarray(deviation, dtype=float)
    if deviation.ndim != 1 or not np.all(np.isfinite(deviation)):
        raise MeasureError("the response must be a finite 1-D record")
    large = np.nonzero(np.abs(deviation) > high_deg)[0]
    first = large[-1] + 1 if large.size else 0
    small = np.nonzero(np.abs(deviation[first:]) < low_deg)[0]
    last = first + (small[0] if small.size else deviation.size - first)
    flips = np.nonzero(np.diff(np.sign(deviation[first:last])) != 0)[0]
    if flips.size:
        first += flips[-1] + 1
    if last - first < least:
        raise MeasureError(f"only {last - first} cycles of tail between {high_deg} and {low_deg} degrees")
    cycles = np.arange(first, last)
    slope, intercept = np.polyfit(cycles, np.log(np.abs(deviation[first:last])), 1)
    if not -slope * (last - 1 - first) >= np.log(2):
        raise MeasureError("the response's tail does not fall by half over its fitted part")
    return float(-1 / slope), float(np.exp(intercept))


def record_cycles(tau, amplitude_deg, window=32, max_drift_deg=0.1, margin=4.0):
    """Cycles after a step until an exponential tail of tau cycles and amplitude_deg drifts by under
    max_drift_deg / margin over the last window cycles of the record."""
    if not (tau > 0 and amplitude_deg >= 0 and margin >= 1):
        raise MeasureError(f"no record from a tail of {tau} cycles and {amplitude_deg} degrees")
    drift = amplitude_deg * (1 - np.exp(-window / tau))
    target = max_drift_deg / margin
    return int(window + max(0.0, np.ceil(tau * np.log(drift / target)) if drift > 0 else 0.0))
