import numpy as np


class MeasureError(ValueError):
    pass


def lock_time(times, frequencies, locks, target, release, tolerance=1e-6, hold=0.5e-6):
    """Time from release until the frequency stays within tolerance of target and lock is set.

    Whichever of the two comes later counts. Both must then hold to the end of the record, which
    must run on for at least hold seconds after it, so that "stays" is seen and not assumed.
    """
    times = np.asarray(times, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    locks = np.asarray(locks)
    if times.ndim != 1 or times.size < 2 or frequencies.shape != times.shape or locks.shape != times.shape:
        raise MeasureError("times, frequencies and lock flags must be equal 1-D records of two or more points")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(frequencies))):
        raise MeasureError("non-finite time or frequency in the record")
    if np.any(np.diff(times) <= 0):
        raise MeasureError("times must increase")
    if not np.all(np.isin(locks, (0, 1))):
        raise MeasureError("lock flags must be 0 or 1")
    if not (np.isfinite(target) and target > 0):
        raise MeasureError(f"target frequency must be positive, got {target!r}")
    if not (np.isfinite(release) and times[0] <= release <= times[-1]):
        raise MeasureError("reset release lies outside the record")

    # FREQUENCY SETTLED
    outside = np.abs(frequencies / target - 1) > tolerance
    if outside[-1]:
        raise MeasureError(f"the frequency is off by {frequencies[-1] / target - 1:.3g} at the end of the record")
    excursions = np.nonzero(outside)[0]
    settled = times[excursions[-1] + 1] if excursions.size else times[0]

    # LOCK SET FOR GOOD
    if not locks[-1]:
        raise MeasureError("lock is not set at the end of the record")
    drops = np.nonzero(locks == 0)[0]
    locked = times[drops[-1] + 1] if drops.size else times[0]

    later = max(settled, locked, release)
    if times[-1] - later < hold:
        raise MeasureError(f"the record ends {(times[-1] - later) * 1e6:.3g} us after lock, under {hold * 1e6:.3g} us")
    return later - release
