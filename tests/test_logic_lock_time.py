import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "logic"))

from lock_time import MeasureError, lock_time  # noqa: E402

TARGET = 10.85e9
STEP = 1 / 87.5e6


def record(settle_from=10e-6, lock_at=12e-6, end=30e-6, release=1e-6):
    """Frequency 100 ppm off at settle_from, decaying with 1 us, so it enters 1 ppm 4.605 us later."""
    times = np.arange(0, end, STEP)
    offset = np.where(times < settle_from, 1e-3, 1e-4 * np.exp(-(times - settle_from) / 1e-6))
    locks = (times >= lock_at).astype(int)
    return times, TARGET * (1 + offset), locks, release


def test_frequency_settles_after_lock():
    times, freqs, locks, release = record()
    expected = 10e-6 + 1e-6 * np.log(100) - release
    assert lock_time(times, freqs, locks, TARGET, release) == pytest.approx(expected, abs=STEP)


def test_lock_after_frequency_settles():
    times, freqs, locks, release = record(lock_at=16e-6)
    assert lock_time(times, freqs, locks, TARGET, release) == pytest.approx(15e-6, abs=STEP)


def test_frequency_below_target_counts_the_same():
    times, freqs, locks, release = record()
    mirrored = 2 * TARGET - freqs
    assert lock_time(times, mirrored, locks, TARGET, release) == pytest.approx(
        lock_time(times, freqs, locks, TARGET, release), abs=STEP)


def test_lock_dropped_and_set_again_counts_from_the_last_set():
    times, freqs, locks, release = record()
    locks[(times > 13e-6) & (times < 18e-6)] = 0
    assert lock_time(times, freqs, locks, TARGET, release) == pytest.approx(17e-6, abs=2 * STEP)


def test_late_excursion_counts():
    times, freqs, locks, release = record()
    freqs[np.argmin(np.abs(times - 20e-6))] = TARGET * (1 + 3e-6)
    assert lock_time(times, freqs, locks, TARGET, release) == pytest.approx(19e-6, abs=2 * STEP)


def test_wrong_ratio_never_settles():
    times, freqs, locks, release = record()
    with pytest.raises(MeasureError, match="off by"):
        lock_time(times, freqs, locks, TARGET * 30 / 31, release)


def test_no_lock_at_the_end():
    times, freqs, locks, release = record()
    locks[-5:] = 0
    with pytest.raises(MeasureError, match="lock is not set"):
        lock_time(times, freqs, locks, TARGET, release)


def test_record_too_short_after_lock():
    times, freqs, locks, release = record(lock_at=29.8e-6)
    with pytest.raises(MeasureError, match="ends"):
        lock_time(times, freqs, locks, TARGET, release)


@pytest.mark.parametrize("change", ["empty", "unequal", "nan", "unsorted", "flag", "target", "release"])
def test_garbled_input(change):
    times, freqs, locks, release = record()
    target = TARGET
    if change == "empty":
        times, freqs, locks = times[:0], freqs[:0], locks[:0]
    elif change == "unequal":
        freqs = freqs[:-1]
    elif change == "nan":
        freqs[100] = np.nan
    elif change == "unsorted":
        times = times[::-1]
    elif change == "flag":
        locks[50] = 2
    elif change == "target":
        target = 0.0
    else:
        release = 40e-6
    with pytest.raises(MeasureError):
        lock_time(times, freqs, locks, target, release)
