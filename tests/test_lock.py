import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.lock import cycles_per_reference, decide, phase_errors, settling_time
from measure.wave import MeasureError

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 1 / 350e6


def loop_edges(cycles=120, ratio=31, error_deg=None, fb_ratio=None):
    """Reference, feedback and oscillator edges of a loop whose phase error follows error_deg."""
    ref = 5e-9 + PERIOD * np.arange(cycles)
    if error_deg is None:
        error_deg = np.zeros(cycles)
    fb = ref + np.asarray(error_deg) / 360 * PERIOD
    if fb_ratio is not None:
        fb = 5e-9 + PERIOD * ratio / fb_ratio * np.arange(cycles)
    span = np.concatenate([[2 * fb[0] - fb[1]], fb, [2 * fb[-1] - fb[-2]]])
    osc = np.concatenate([np.linspace(a, b, ratio, endpoint=False) for a, b in zip(span[:-1], span[1:])])
    return ref, fb, osc


def test_known_phase_and_sign():
    ref, fb, _ = loop_edges(10, error_deg=np.full(10, 10.0))
    _, errors, period = phase_errors(ref, fb)
    assert errors == pytest.approx(10.0, abs=1e-6)
    assert period == pytest.approx(PERIOD)
    ref, fb, _ = loop_edges(10, error_deg=np.full(10, -10.0))
    assert phase_errors(ref, fb)[1] == pytest.approx(-10.0, abs=1e-6)


def test_settling_loop_locks():
    cycles = np.arange(120)
    error = 0.5 + 9.5 * np.exp(-cycles / 15.0)
    ref, fb, osc = loop_edges(120, error_deg=error)
    result = decide(ref, fb, osc, 31)
    assert result["locked"] == 1
    assert result["static_error_deg"] == pytest.approx(0.5, abs=0.05)
    assert result["cycles_per_reference"] == pytest.approx(31, abs=1e-3)
    expected = ref[int(np.ceil(15.0 * np.log(9.5 / 1.0)))]
    assert result["settling_time"] == pytest.approx(expected, abs=PERIOD)


def test_slipping_loop_is_not_locked():
    drift = 0.4 * np.arange(120)
    ref, fb, osc = loop_edges(120, error_deg=(drift + 180) % 360 - 180)
    assert decide(ref, fb, osc, 31)["locked"] == 0


def test_count_of_thirty_is_not_locked():
    ref, fb, osc = loop_edges(120, ratio=30)
    result = decide(ref, fb, osc, 31)
    assert result["locked"] == 0
    assert result["cycles_per_reference"] == pytest.approx(30, abs=1e-3)


def oscillator_with_counts(ref, counts):
    """Oscillator edges holding the given number of cycles in each reference cycle."""
    phase = np.concatenate([[0.0], np.cumsum(counts)])
    whole = np.arange(-31, int(phase[-1]) + 32)
    slope = np.concatenate([[31 / PERIOD], np.diff(phase) / np.diff(ref), [31 / PERIOD]])
    times = np.interp(whole, phase, ref)
    times = np.where(whole < 0, ref[0] + whole / slope[0], times)
    return np.where(whole > phase[-1], ref[-1] + (whole - phase[-1]) / slope[-1], times)


@pytest.mark.parametrize("counts, worst", [
    ([31, 31.3, 31, 30.9, 31], 31.3),
    ([31, 30.9, 31, 31.3, 31], 31.3),
    ([31, 30.7, 31, 31.2, 31], 30.7),
    ([31, 31.2, 31, 30.7, 31], 30.7),
])
def test_worst_count_in_either_order(counts, worst):
    ref = 5e-9 + PERIOD * np.arange(len(counts) + 1)
    osc = oscillator_with_counts(ref, counts)
    assert cycles_per_reference(osc, ref) == pytest.approx(counts, abs=0.01)
    result = decide(ref, ref, osc, 31, count=len(counts), ratio_tolerance=1)
    assert result["cycles_per_reference"] == pytest.approx(worst, abs=0.01)


def test_settling_time_of_a_step():
    times = np.arange(10.0)
    errors = np.array([5, 4, 3, 2, 1.5, 0.4, 0.2, 0.1, 0.0, 0.0])
    assert settling_time(times, errors, 1.0) == 5.0
    assert settling_time(times, errors[::-1], 1.0, final_deg=0.0) == float("inf")


@pytest.mark.parametrize("ref, fb", [
    ([], [1e-9, 2e-9]),
    ([1e-9, 2e-9, np.nan], [1e-9, 2e-9]),
    ([3e-9, 2e-9, 1e-9], [1e-9, 2e-9]),
    ([1e-9, 2e-9, 3e-9], [1e-6, 2e-6]),
])
def test_bad_edges_fail(ref, fb):
    with pytest.raises(MeasureError):
        phase_errors(ref, fb)


def test_too_few_cycles_fail():
    ref, fb, osc = loop_edges(10)
    with pytest.raises(MeasureError):
        decide(ref, fb, osc, 31, count=32)


def test_bench_rejects_unknown_block():
    proc = subprocess.run([sys.executable, str(ROOT / "benches" / "loop.py"), "--twins", "nokit_block"],
                          capture_output=True, text=True, timeout=60)
    assert proc.returncode != 0
    assert "nokit_block" in proc.stderr
