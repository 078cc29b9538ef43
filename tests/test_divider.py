import numpy as np
import pytest

from measure.divider import division_ratio, duty_cycle, input_capacitance, silence_delay
from measure.wave import MeasureError, crossings

CLOCK = 10.85e9


def divided(ratio, periods=6, high=8, steps=40, clock=CLOCK):
    """A clock and an output that is high for the first `high` clock cycles of every `ratio`."""
    cycles = ratio * periods + 3
    time = np.arange(cycles * steps) / (steps * clock)
    phase = time * clock
    clock_wave = np.sin(2 * np.pi * phase)
    cycle = np.floor(phase + 0.25)
    output = np.where((cycle % ratio) < high, 1.0, -1.0)
    return time, clock_wave, output


@pytest.mark.parametrize("ratio", [30, 31, 62])
def test_known_ratios(ratio):
    time, clock, output = divided(ratio)
    assert division_ratio(time, clock, output) == ratio


def test_ratios_told_apart():
    results = {division_ratio(*divided(ratio)) for ratio in (30, 31, 62)}
    assert results == {30.0, 31.0, 62.0}


def test_skip_drops_start():
    time, clock, output = divided(31, periods=8)
    output[: len(output) // 8] = -1.0
    assert division_ratio(time, clock, output, skip=time[-1] / 4) == 31


@pytest.mark.parametrize("high, expected", [(8, 8 / 31), (23, 23 / 31)])
def test_duty_both_ways(high, expected):
    time, _, output = divided(31, high=high)
    assert duty_cycle(time, output, 0.0) == pytest.approx(expected, abs=0.01)


def test_inverted_output_gives_complement_duty():
    time, _, output = divided(31, high=8)
    assert duty_cycle(time, -output, 0.0) == pytest.approx(23 / 31, abs=0.01)


def test_missing_clock_edge_fails():
    time, clock, output = divided(31)
    gap = (time > 60 / CLOCK) & (time < 61.5 / CLOCK)
    clock[gap] = -1.0
    with pytest.raises(MeasureError, match="clock edges"):
        division_ratio(time, clock, output)


def test_flat_output_fails():
    time, clock, output = divided(31)
    with pytest.raises(MeasureError, match="never crosses"):
        division_ratio(time, clock, np.zeros_like(output))


def test_too_few_periods_fail():
    time, clock, output = divided(31, periods=1)
    with pytest.raises(MeasureError, match="rising edges"):
        division_ratio(time, clock, output)


def test_glitch_fails_duty():
    time, _, output = divided(31)
    index = np.searchsorted(time, 70 / CLOCK)
    output[index:index + 3] = 1.0
    with pytest.raises(MeasureError):
        duty_cycle(time, output, 0.0)


def test_clock_not_covering_output_fails():
    time, clock, output = divided(31)
    clock[time > time[-1] / 2] = -1.0
    with pytest.raises(MeasureError):
        division_ratio(time, clock, output)


def test_output_delayed_past_last_clock_edge():
    time, clock, output = divided(31)
    shift = np.searchsorted(time, 0.4 / CLOCK)
    delayed = np.concatenate([np.full(shift, output[0]), output[:-shift]])
    assert division_ratio(time, clock, delayed) == 31


def test_output_before_clock_fails():
    time, clock, output = divided(31)
    clock[time < 40 / CLOCK] = -1.0
    with pytest.raises(MeasureError):
        division_ratio(time, clock, output)


def test_capacitance_of_known_capacitor():
    frequency = 10.85e9
    time = np.arange(4000) / (50 * frequency)
    voltage = 0.25 * np.sin(2 * np.pi * frequency * time)
    current = 24e-15 * 0.25 * 2 * np.pi * frequency * np.cos(2 * np.pi * frequency * time)
    assert input_capacitance(time, voltage, current, frequency) == pytest.approx(24e-15, rel=1e-3)


def test_resistor_reads_no_capacitance_and_sign_holds():
    frequency = 10.5e9
    time = np.arange(4000) / (50 * frequency)
    voltage = 0.25 * np.sin(2 * np.pi * frequency * time)
    assert input_capacitance(time, voltage, voltage / 1e3, frequency) == pytest.approx(0.0, abs=1e-18)
    inductive = -0.25 * np.cos(2 * np.pi * frequency * time) * 1e-3
    assert input_capacitance(time, voltage, inductive, frequency) < 0


def test_capacitance_without_drive_fails():
    time = np.arange(4000) / (50 * 10.85e9)
    with pytest.raises(MeasureError, match="no drive"):
        input_capacitance(time, np.zeros_like(time), np.zeros_like(time), 10.85e9)


def test_silence_delay_known():
    time = np.linspace(0, 60e-9, 60001)
    clock = np.where((time < 30e-9) & (np.sin(2 * np.pi * 350e6 * time) > 0), 1.2, 0.0)
    flag = np.where((time > 5e-9) & (time < 47e-9), 1.2, 0.0)
    last = crossings(time, clock, 0.6, "both")[-1]
    assert silence_delay(time, clock, flag, 0.6) == pytest.approx(47e-9 - last, abs=2e-12)


def test_silence_without_fall_fails():
    time = np.linspace(0, 60e-9, 6001)
    clock = np.where((time < 30e-9) & (np.sin(2 * np.pi * 350e6 * time) > 0), 1.2, 0.0)
    with pytest.raises(MeasureError, match="no fall"):
        silence_delay(time, clock, np.full_like(time, 1.2), 0.6)


def test_late_stray_crossing_ignored():
    time = np.linspace(0, 60e-9, 60001)
    clock = np.where((time < 30e-9) & (np.sin(2 * np.pi * 350e6 * time) > 0), 1.2, 0.0)
    clock[time > 55e-9] = 1.2
    flag = np.where((time > 5e-9) & (time < 47e-9), 1.2, 0.0)
    last = crossings(time[time < 47e-9], clock[time < 47e-9], 0.6, "both")[-1]
    assert silence_delay(time, clock, flag, 0.6) == pytest.approx(47e-9 - last, abs=2e-12)


def test_flag_falling_on_live_clock_fails():
    time = np.linspace(0, 60e-9, 60001)
    clock = np.where(np.sin(2 * np.pi * 350e6 * time) > 0, 1.2, 0.0)
    flag = np.where((time > 5e-9) & (time < 47e-9), 1.2, 0.0)
    with pytest.raises(MeasureError, match="within three"):
        silence_delay(time, clock, flag, 0.6)
