import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.divider import division_ratio, duty_cycle, flag_minimum, input_capacitance, period_ratio, silence_delay
from measure.wave import MeasureError, crossings

ROOT = Path(__file__).resolve().parents[1]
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


@pytest.mark.parametrize("ratio", [30, 31])
def test_period_ratio_known(ratio):
    time, clock, output = divided(ratio)
    assert period_ratio(time, clock, output) == ratio


def drifting(ratio, lengths):
    """A clock and an output whose rising edges come after the given numbers of clock cycles."""
    steps = 40
    rises = np.concatenate([[2.9], 2.9 + np.cumsum(lengths)])
    cycles = int(rises[-1]) + ratio
    time = np.arange(cycles * steps) / (steps * CLOCK)
    clock = np.sin(2 * np.pi * time * CLOCK)
    phase = time * CLOCK
    index = np.searchsorted(rises, phase, side="right") - 1
    output = np.where((index >= 0) & (phase - rises[np.maximum(index, 0)] < 8), 1.0, -1.0)
    return time, clock, output


def test_period_ratio_passes_a_slow_drift():
    # The delay grows by 0.25, 0.15 and 0.1 of a clock cycle, so edge counts slip once
    time, clock, output = drifting(31, [31.25, 31.15, 31.1, 31.0])
    assert period_ratio(time, clock, output) == 31
    with pytest.raises(MeasureError):
        division_ratio(time, clock, output)


@pytest.mark.parametrize("lengths", [[32, 31, 31, 31], [31, 31, 31, 30], [31, 31.5, 31, 31], [31, 31.4, 31, 31]])
def test_period_ratio_fails_on_a_missed_or_extra_cycle(lengths):
    time, clock, output = drifting(31, lengths)
    with pytest.raises(MeasureError, match="clock periods"):
        period_ratio(time, clock, output)


def test_period_ratio_needs_the_clock_throughout():
    time, clock, output = divided(31)
    clock[time > time[-1] / 2] = -1.0
    with pytest.raises(MeasureError, match="clock"):
        period_ratio(time, clock, output)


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
    assert input_capacitance(time, voltage, current, frequency) * 1e15 == pytest.approx(24.0, rel=1e-3)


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


def test_flag_minimum_while_clock_runs():
    time = np.linspace(0, 60e-9, 60001)
    clock = np.where((time < 30e-9) & (np.sin(2 * np.pi * 350e6 * time) > 0), 1.2, 0.0)
    flag = np.where(time > 5e-9, 1.2, 0.0)
    flag[(time > 22e-9) & (time < 22.5e-9)] = 0.7
    flag[time > 45e-9] = 0.0
    assert flag_minimum(time, clock, flag, 0.6, 10e-9) == pytest.approx(0.7)
    assert flag_minimum(time, clock, flag, 0.6, 23e-9) == pytest.approx(1.2)


def test_flag_minimum_without_clock_fails():
    time = np.linspace(0, 60e-9, 6001)
    with pytest.raises(MeasureError, match="crossings"):
        flag_minimum(time, np.zeros_like(time), np.full_like(time, 1.2), 0.6, 10e-9)


# PRESC SCRIPT

def write_presc(folder, ratio_n31=31, timeout=16e-9):
    for name, clock, ratio in (("presc_n31.dat", 10.85e9, ratio_n31), ("presc_n30.dat", 10.50e9, 30)):
        time = np.arange(int(17.5e-9 * clock) * 40) / (40 * clock)
        phase = time * clock
        sine = np.sin(2 * np.pi * phase)
        fb = np.where((np.floor(phase + 0.25) % ratio) < 10, 1.2, 0.0)
        columns = [0.3 * sine, fb, 1.5 + 0.15 * sine, 1.5 - 0.15 * sine,
                   np.full(time.size, 6e-3), np.full(time.size, 0.17e-3)]
        np.savetxt(folder / name, np.column_stack([c for column in columns for c in (time, column)]))

    time = np.arange(0, 80e-9, 10e-12)
    phase = (time - 0.2e-9) * 350e6
    running = (time > 0.2e-9) & (time < 45e-9)
    ref = np.where(running & (np.mod(phase, 1.0) < 0.5), 1.2, 0.0)
    clk = np.where((time > 2.1e-9) & (time < 45e-9) & (np.mod(np.floor(phase - 0.1), 4) >= 2), 1.2, 0.0)
    last = 0.2e-9 + (np.floor((45e-9 - 0.2e-9) * 350e6 - 0.5) + 0.5) / 350e6
    ref_ok = np.where((time > 10e-9) & (time < last + timeout), 1.2, 0.0)
    columns = [ref, clk, ref_ok, np.full(time.size, 1.2), np.full(time.size, 9e-6), np.full(time.size, 14e-6)]
    np.savetxt(folder / "reference.dat", np.column_stack([c for column in columns for c in (time, column)]))


def run_presc(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "presc.py"), str(folder)],
                          capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})


def test_presc_script_prints_figures(tmp_path):
    write_presc(tmp_path)
    result = run_presc(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["ratio_n31"]) == 31
    assert float(printed["ratio_n30"]) == 30
    assert float(printed["div4_ratio"]) == 4
    assert float(printed["drive_mv"]) == pytest.approx(150.0, abs=0.5)
    assert float(printed["edgemon_timeout_ns"]) == pytest.approx(16.0, abs=0.05)
    assert float(printed["edgemon_ok_min_pct"]) == pytest.approx(100.0, abs=0.01)


def test_presc_script_fails_on_a_wrong_ratio_and_missing_files(tmp_path):
    write_presc(tmp_path, ratio_n31=32)
    assert float(dict(line.split(" = ") for line in run_presc(tmp_path).stdout.splitlines())["ratio_n31"]) == 32

    (tmp_path / "reference.dat").unlink()
    missing = run_presc(tmp_path)
    assert missing.returncode != 0
    assert "no such waveform file" in missing.stderr
    assert "ratio_n31" not in missing.stdout

    (tmp_path / "presc_n30.dat").write_text("0 1\ngarbled\n")
    garbled = run_presc(tmp_path)
    assert garbled.returncode != 0
    assert "presc:" in garbled.stderr
