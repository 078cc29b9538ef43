"""I/Q phase and duty cycle of the divided LO from differential waveforms."""

import numpy as np

from measure.wave import MeasureError, crossings, frequency

MINIMUM_CYCLES = 4
MINIMUM_SWING = 0.05
FREQUENCY_TOLERANCE = 0.01
PERIOD_TOLERANCE = 0.05
# A drive under the target is the harder case, so the check leaves more room below
DRIVE_BELOW = 0.1
DRIVE_ABOVE = 0.06


def _edges(time, signal, name):
    rising = crossings(time, signal, 0.0, "rise")
    falling = crossings(time, signal, 0.0, "fall")
    if rising.size < MINIMUM_CYCLES + 1:
        raise MeasureError(f"{name}: only {rising.size} rising crossings, need {MINIMUM_CYCLES + 1}")

    # A glitch near zero adds a short period
    periods = np.diff(rising)
    typical = np.median(periods)
    if np.any(np.abs(periods / typical - 1.0) > PERIOD_TOLERANCE):
        raise MeasureError(f"{name}: irregular crossings, periods from {periods.min():.4e} "
                           f"to {periods.max():.4e} s")
    return rising, falling


def _check_swing(signal, name):
    if signal.max() < MINIMUM_SWING or signal.min() > -MINIMUM_SWING:
        raise MeasureError(f"{name}: swings {signal.min():.3f} to {signal.max():.3f} V, "
                           f"not {MINIMUM_SWING} V either side of zero")


def phase_deviations(time, i_signal, q_signal):
    """Q delay after I as degrees of the I period, less 90, at every rising and falling edge of I.

    Q must lag I by a quarter period, so swapped outputs read 180 degrees off.
    """
    time = np.asarray(time, dtype=float)
    i_signal = np.asarray(i_signal, dtype=float)
    q_signal = np.asarray(q_signal, dtype=float)
    _check_swing(i_signal, "I")
    _check_swing(q_signal, "Q")
    i_edges = _edges(time, i_signal, "I")
    q_edges = _edges(time, q_signal, "Q")

    deviations = []
    for i_crossings, q_crossings in zip(i_edges, q_edges):
        for start, stop in zip(i_crossings[:-1], i_crossings[1:]):
            inside = q_crossings[(q_crossings >= start) & (q_crossings < stop)]
            if inside.size != 1:
                raise MeasureError(f"{inside.size} Q crossings within one I period at {start:.4e} s")
            deviations.append(360.0 * (inside[0] - start) / (stop - start) - 90.0)
    return np.array(deviations)


def duty_cycles(time, signal, name="signal"):
    """High time over period, in percent, for every full period between rising crossings."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    _check_swing(signal, name)
    rising, falling = _edges(time, signal, name)

    duties = []
    for start, stop in zip(rising[:-1], rising[1:]):
        fall = falling[(falling > start) & (falling < stop)]
        duties.append(100.0 * (fall[0] - start) / (stop - start))
    return np.array(duties)


def check_frequency(time, signal, expected, name="signal"):
    """Raise unless the signal runs at the expected frequency (a divider that does not divide)."""
    measured = frequency(time, signal)
    if abs(measured / expected - 1.0) > FREQUENCY_TOLERANCE:
        raise MeasureError(f"{name}: runs at {measured / 1e9:.4f} GHz, expected {expected / 1e9:.4f} GHz")
    return measured


def quad_figures(runs):
    """Worst I/Q error and duty extremes over runs of (time, i_signal, q_signal, lo_frequency)."""
    if not runs:
        raise MeasureError("no waveforms to measure")
    worst_error = 0.0
    duties = []
    for time, i_signal, q_signal, lo_frequency in runs:
        check_frequency(time, i_signal, lo_frequency, "I")
        check_frequency(time, q_signal, lo_frequency, "Q")
        deviations = phase_deviations(time, i_signal, q_signal)
        worst_error = max(worst_error, float(np.max(np.abs(deviations))))
        duties.append(duty_cycles(time, i_signal, "I"))
        duties.append(duty_cycles(time, q_signal, "Q"))
    duties = np.concatenate(duties)
    return {
        "iq_error_deg": worst_error,
        "duty_min_pct": float(duties.min()),
        "duty_max_pct": float(duties.max()),
    }


def mean_over_time(time, signal):
    """Time average of a signal sampled at uneven steps."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError("time and signal must be equal arrays of two or more points with time increasing")
    return float(np.sum(np.diff(time) * (signal[1:] + signal[:-1]) / 2) / (time[-1] - time[0]))


def side_amplitude(signal):
    """Half the peak-to-peak swing of one side of the tank."""
    signal = np.asarray(signal, dtype=float)
    if signal.size < 2:
        raise MeasureError("tank: no samples")
    return float((signal.max() - signal.min()) / 2)


def check_drive(amplitudes, target):
    """Raise unless every side of every run swings within 10% below or 6% above the target."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    if amplitudes.size == 0:
        raise MeasureError("tank: no amplitudes")
    for amplitude in (amplitudes.min(), amplitudes.max()):
        if not (1 - DRIVE_BELOW) * target <= amplitude <= (1 + DRIVE_ABOVE) * target:
            raise MeasureError(f"tank: swings {1e3 * amplitude:.1f} mV a side, expected {1e3 * target:.0f} mV")
    return float(amplitudes.min())
