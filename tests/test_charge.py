import numpy as np
import pytest

from measure import charge
from measure.wave import MeasureError

PERIOD = 1 / 350e6
SUPPLY = 1.2


def pulses(time, starts, width, height):
    """Trapezoids of 10 ps edges, one a start."""
    wave = np.zeros_like(time)
    for start in starts:
        rise = np.clip((time - start) / 10e-12, 0, 1)
        fall = np.clip((time - start - width) / 10e-12, 0, 1)
        wave += height * (rise - fall)
    return wave


def test_cycle_charge_of_known_pulses():
    time = np.linspace(0, 6 * PERIOD, 30001)
    edges = (np.arange(5) + 0.5) * PERIOD
    current = pulses(time, edges + 100e-12, 200e-12, 120e-6)
    found = charge.cycle_charges(time, current, edges, PERIOD)
    assert found * 1e15 == pytest.approx(np.full(5, 24.0), abs=0.05)


def test_early_pulse_counts_in_its_own_cycle():
    # a pulse a tenth of a period before the reference edge, as an fb edge at 36 degrees gives
    time = np.linspace(0, 4 * PERIOD, 20001)
    edges = np.array([1.0, 2.0]) * PERIOD
    current = pulses(time, [edges[0] - 0.1 * PERIOD], 200e-12, -120e-6)
    found = charge.cycle_charges(time, current, edges, PERIOD) * 1e15
    assert found == pytest.approx([-24.0, 0.0], abs=0.05)


def test_charge_between_samples_is_exact_for_a_ramp():
    # four points only: the bounds fall between samples
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    current = np.array([0.0, 1e-6, 2e-6, 3e-6])
    found = charge.integral_to(time, current, [0.5e-9, 2.5e-9]) * 1e15
    assert found == pytest.approx([0.125, 3.125], abs=1e-9)


def test_cycle_outside_the_record_fails():
    time = np.linspace(0, 2 * PERIOD, 1001)
    with pytest.raises(MeasureError):
        charge.cycle_charges(time, np.zeros_like(time), [1.5 * PERIOD], PERIOD)
    with pytest.raises(MeasureError):
        charge.cycle_charges(time, np.zeros_like(time), [0.1 * PERIOD], PERIOD)


def test_bad_period_fails():
    time = np.linspace(0, 2 * PERIOD, 1001)
    with pytest.raises(MeasureError):
        charge.cycle_charges(time, np.zeros_like(time), [PERIOD], -PERIOD)


def test_pulse_width_of_known_pulses_of_both_polarities():
    time = np.linspace(0, 4 * PERIOD, 8001)
    high = pulses(time, [0.5e-9, 0.5e-9 + PERIOD], 360e-12, SUPPLY)
    assert charge.pulse_width(time, high, 0.6) * 1e12 == pytest.approx(360, abs=2)
    assert charge.pulse_width(time, SUPPLY - high, 0.6, polarity="low") * 1e12 == pytest.approx(360, abs=2)
    widths = charge.pulse_widths(time, high, 0.6, start=0.5e-9 + 0.5 * PERIOD)
    assert widths.size == 1


def test_pulse_width_tells_the_pulses_apart():
    time = np.linspace(0, 4 * PERIOD, 8001)
    wave = pulses(time, [0.5e-9], 150e-12, SUPPLY) + pulses(time, [0.5e-9 + PERIOD], 300e-12, SUPPLY)
    widths = charge.pulse_widths(time, wave, 0.6) * 1e12
    assert widths == pytest.approx([150, 300], abs=2)


def test_no_pulse_fails():
    time = np.linspace(0, PERIOD, 1001)
    with pytest.raises(MeasureError):
        charge.pulse_width(time, np.zeros_like(time), 0.6)
    with pytest.raises(MeasureError):
        charge.pulse_width(time, np.zeros_like(time), 0.6, polarity="middle")
