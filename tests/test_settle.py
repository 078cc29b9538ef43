import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.settle import (averaged_settling, crossing_difference_pct, edge_time, moving_average, record_cycles,
                            settling_time, step_settling, tail_time_constant)
from measure.wave import MeasureError

ROOT = Path(__file__).resolve().parents[1]


def exponential(tau, start=1e-7, end=5e-6, final=0.6, points=20001):
    time = np.linspace(0, end, points)
    signal = np.where(time < start, 0.0, final * (1 - np.exp(-(time - start) / tau)))
    return time, signal


def test_first_order_settles_in_ln100_tau():
    time, signal = exponential(200e-9)
    assert settling_time(time, signal, 1e-7, 0.01) == pytest.approx(200e-9 * np.log(100), rel=2e-3)


def test_band_width_matters():
    time, signal = exponential(200e-9)
    one = settling_time(time, signal, 1e-7, 0.01)
    ten = settling_time(time, signal, 1e-7, 0.1)
    assert ten == pytest.approx(200e-9 * np.log(10), rel=2e-3)
    assert one > 1.9 * ten


def test_falling_signal_and_overshoot():
    time = np.linspace(0, 4e-6, 40001)
    tau = 100e-9
    signal = 1.0 + 0.5 * np.exp(-time / tau) * np.cos(2 * np.pi * 5e6 * time)
    settled = settling_time(time, signal, 0.0, 0.01)
    envelope_bound = tau * np.log(50)
    assert 0.5 * envelope_bound < settled <= envelope_bound * 1.01
    assert np.all(np.abs(signal[time > settled + 1e-9] - 1.0) <= 0.0101)


def test_start_time_is_subtracted():
    time, signal = exponential(50e-9, start=1e-6)
    assert settling_time(time, signal, 1e-6, 0.01) == pytest.approx(50e-9 * np.log(100), rel=5e-3)


def test_signal_that_never_settles_fails():
    time = np.linspace(0, 5e-6, 5001)
    ramp = 0.1 * time / 5e-6 + 0.5
    with pytest.raises(MeasureError, match="still outside"):
        settling_time(time, ramp, 0.0, 0.01)


def test_slow_exponential_that_ends_outside_the_band_fails():
    time, signal = exponential(2e-6)
    with pytest.raises(MeasureError):
        settling_time(time, signal, 1e-7, 0.01)


def test_garbled_inputs_fail():
    time, signal = exponential(100e-9)
    with pytest.raises(MeasureError):
        settling_time(time[:-1], signal, 0.0)
    with pytest.raises(MeasureError):
        settling_time(time, np.where(time > 1e-6, np.nan, signal), 0.0)
    with pytest.raises(MeasureError):
        settling_time(time[::-1], signal, 0.0)
    with pytest.raises(MeasureError):
        settling_time(time, signal, 10e-6)
    with pytest.raises(MeasureError):
        settling_time(time, np.zeros_like(time), 0.0)


def test_edge_time_finds_the_enable():
    time = np.linspace(0, 1e-6, 1001)
    enable = np.where(time > 300e-9, 1.2, 0.0)
    assert edge_time(time, enable, 0.6) == pytest.approx(300.5e-9, abs=1e-9)
    with pytest.raises(MeasureError):
        edge_time(time, np.zeros_like(time), 0.6)


def test_bench_script_fails_on_missing_and_garbled_files(tmp_path):
    script = ROOT / "benches" / "bias_start.py"
    env = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.5", "SIGNOFF_VDDL": "1.2", "PATH": "/usr/bin:/bin"}
    missing = subprocess.run([sys.executable, str(script)], env=env, capture_output=True, text=True)
    assert missing.returncode != 0
    assert "start.dat" in missing.stderr
    (tmp_path / "start.dat").write_text("1 2 3\nnot numbers\n")
    garbled = subprocess.run([sys.executable, str(script)], env=env, capture_output=True, text=True)
    assert garbled.returncode != 0
    assert "=" not in garbled.stdout


def write_wrdata(path, time, columns):
    table = np.column_stack([array for column in columns for array in (time, column)])
    np.savetxt(path, table)


def test_bench_script_known_answer(tmp_path):
    from benches.bias_start import OUTPUTS, figures

    time = np.linspace(0, 5e-6, 5001)
    edge = 100e-9
    enable = np.where(time > edge, 1.2, 0.0)
    after = np.clip(time - edge, 0, None)
    rise = {name: 1 - np.exp(-after / tau) for name, tau in
            [("vbias", 40e-9), ("vvar", 400e-9), ("vmid", 250e-9), ("vthr", 45e-9), ("current", 20e-9)]}
    columns = [enable, 0.6 * rise["vbias"], 1.07 * rise["vbias"], 1.3 * rise["vvar"], 0.6 * rise["vmid"],
               1.21 * rise["vthr"]]
    columns += [50e-6 * rise["current"]] * len(OUTPUTS)
    columns += [-600e-6 * rise["current"] - 1e-9, -200e-6 * rise["current"] - 1e-9]
    write_wrdata(tmp_path / "start.dat", time, columns)
    temps = np.linspace(-40, 105, 30)
    write_wrdata(tmp_path / "temperature.dat", temps,
                 [0.6 + 1e-5 * temps, 1.3 + 2e-5 * temps, 1.0 - 1e-3 * temps, 50e-6 * (1 + 1e-4 * temps)])
    frequency = np.logspace(5, 8, 61)
    write_wrdata(tmp_path / "noise.dat", frequency, [100e-9 * 1e6 / frequency])

    result = figures(tmp_path, 1.5, 1.2)
    assert result["vvar_settle_ns"] == pytest.approx(400 * np.log(100), rel=0.01)
    assert result["vbias_settle_ns"] == pytest.approx(40 * np.log(100), rel=0.03)
    assert result["ibias_vco_settle_ns"] < result["vthr_settle_ns"] < result["vmid_settle_ns"]
    assert result["ibias_vco_ua"] == pytest.approx(50, rel=1e-3)
    assert result["bias_mw"] == pytest.approx(0.6e-3 * 1.5 * 1e3 + 0.2e-3 * 1.2 * 1e3, rel=1e-3)
    assert result["vref_spread_mv"] == pytest.approx(1.45, rel=1e-3)
    assert result["vvar_noise_4mhz_nv"] == pytest.approx(25, rel=1e-3)
    assert result["off_na"] == pytest.approx(2, rel=1e-3)


# PHASE STEP OF THE LOOP

PERIOD = 1 / 350e6
BEFORE = 100


def response(deviation, static=0.0, before=BEFORE, step_share=0.3):
    """Phase error at each reference edge: static for before edges, then static plus deviation, with
    the step step_share of a period ahead of the first edge after it."""
    deviation = np.asarray(deviation, dtype=float)
    times = 1e-8 + PERIOD * np.arange(before + deviation.size)
    errors = np.concatenate([np.full(before, static), static + deviation])
    return times, errors, times[before] - step_share * PERIOD


def decay(cycles=300, size=10.0, tau=20.0, period=None):
    """A step response that falls by e every tau cycles, ringing with period cycles when given."""
    k = np.arange(cycles)
    ring = np.cos(2 * np.pi * k / period) if period else 1.0
    return size * np.exp(-k / tau) * ring


def test_exponential_settles_at_its_known_cycle():
    times, errors, step = response(decay())
    result = step_settling(times, errors, step, 200)
    assert result["settle_time"] == pytest.approx(20 * np.log(10 / 0.3) * PERIOD, abs=0.01 * PERIOD)
    assert result["origin"] == times[BEFORE]
    assert result["static_error_deg"] == 0.0
    assert result["zero_crossing_cycle"] is None
    assert result["overshoot_deg"] == 0.0


def test_twice_the_time_constant_takes_twice_as_long():
    one = step_settling(*response(decay(tau=10)), 200)["settle_time"]
    two = step_settling(*response(decay(tau=20)), 200)["settle_time"]
    assert two / one == pytest.approx(2.0, rel=2e-3)


def test_band_is_three_tenths_of_a_degree():
    times, errors, step = response(decay())
    wide = step_settling(times, errors, step, 200, band_deg=0.6)["settle_time"]
    assert wide == pytest.approx(20 * np.log(10 / 0.6) * PERIOD, abs=0.01 * PERIOD)
    assert step_settling(times, errors, step, 200)["settle_time"] - wide == pytest.approx(
        20 * np.log(2) * PERIOD, abs=0.02 * PERIOD)


def overshooting(cycles=250):
    """10 degrees falling to 0 at cycle 10 and to -2 at cycle 15, back to 0 at cycle 25."""
    return np.interp(np.arange(cycles), [0, 10, 15, 25], [10.0, 0.0, -2.0, 0.0])


def test_overshooting_step_crossing_and_overshoot():
    # back inside 0.3 degrees halfway from cycle 23 (-0.4) to 24 (-0.2)
    times, errors, step = response(overshooting())
    result = step_settling(times, errors, step, 200)
    assert result["zero_crossing_cycle"] == pytest.approx(10.0, abs=1e-9)
    assert result["overshoot_deg"] == pytest.approx(2.0, abs=1e-9)
    assert result["settle_time"] == pytest.approx(23.5 * PERIOD, rel=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_swapped_step_gives_the_same_figures(sign):
    times, errors, step = response(sign * decay(tau=20, period=40), static=-2.9)
    result = step_settling(times, errors, step, 250)
    reference = step_settling(*response(decay(tau=20, period=40)), 250)
    assert result["static_error_deg"] == pytest.approx(-2.9)
    assert result["first_deviation_deg"] == pytest.approx(sign * 10.0)
    for name in ("settle_time", "zero_crossing_cycle", "overshoot_deg"):
        assert result[name] == pytest.approx(reference[name], rel=1e-9)


def test_overshoot_is_taken_on_the_far_side_only():
    # a late bump on the step's own side is no overshoot
    deviation = overshooting()
    deviation[60:64] += 3.0
    result = step_settling(*response(deviation), 200)
    assert result["overshoot_deg"] == pytest.approx(2.0, abs=1e-9)


@pytest.mark.parametrize("static", [-2.9, 0.4])
def test_each_response_against_its_own_static_error(static):
    times, errors, step = response(decay(), static=static)
    result = step_settling(times, errors, step, 200)
    assert result["static_error_deg"] == pytest.approx(static)
    assert result["settle_time"] == pytest.approx(20 * np.log(10 / 0.3) * PERIOD, abs=0.01 * PERIOD)


def test_time_counts_from_the_first_edge_after_the_step():
    early = step_settling(*response(decay(), step_share=0.9), 200)
    late = step_settling(*response(decay(), step_share=0.1), 200)
    assert early["settle_time"] == late["settle_time"]
    assert early["origin"] == late["origin"]


def test_record_is_cut_to_its_length():
    # a disturbance after the record's 200 cycles must not count
    deviation = decay(cycles=400)
    deviation[300:] += 2.0
    assert step_settling(*response(deviation), 200)["settle_time"] == pytest.approx(
        step_settling(*response(decay()), 200)["settle_time"])
    with pytest.raises(MeasureError):
        step_settling(*response(deviation), 400)


def test_record_too_short_fails():
    times, errors, step = response(decay(cycles=150))
    with pytest.raises(MeasureError, match="shorter than"):
        step_settling(times, errors, step, 200)


def test_drifting_end_of_record_fails():
    # a slow tail of 2 degrees with a 120-cycle time constant still moves 0.14 degrees over the
    # last 32 of 200 cycles, and under 0.1 by 330
    deviation = decay(cycles=500, tau=5) + decay(cycles=500, size=2.0, tau=120)
    with pytest.raises(MeasureError, match="drifts"):
        step_settling(*response(deviation), 200)
    assert step_settling(*response(deviation), 400)["drift_after_deg"] < 0.1


def test_drifting_static_error_before_the_step_fails():
    times, errors, step = response(decay())
    errors[:BEFORE] += 0.005 * np.arange(BEFORE)
    with pytest.raises(MeasureError, match="before the step"):
        step_settling(times, errors, step, 200)


def test_response_that_ends_outside_the_band_fails():
    deviation = decay()
    deviation[40:] = 0.5
    with pytest.raises(MeasureError, match="end of the record"):
        step_settling(*response(deviation), 200)


@pytest.mark.parametrize("change", ["nan", "unequal", "backwards", "few_before", "no_step"])
def test_garbled_step_record_fails(change):
    times, errors, step = response(decay())
    if change == "nan":
        errors[150] = np.nan
    elif change == "unequal":
        errors = errors[:-1]
    elif change == "backwards":
        times = times[::-1]
    elif change == "few_before":
        times, errors = times[80:], errors[80:]
    else:
        errors[BEFORE:] = 0.0
    with pytest.raises(MeasureError):
        step_settling(times, errors, step, 200)


# AVERAGED RESPONSE

def test_moving_average_is_trailing():
    assert moving_average([0.0, 4.0, 8.0, 0.0, 4.0], 4) == pytest.approx([3.0, 4.0])


@pytest.mark.parametrize("values, cycles", [([1.0, 2.0], 4), ([[1.0] * 4], 4), ([1.0] * 5, 0)])
def test_moving_average_needs_a_record(values, cycles):
    with pytest.raises(MeasureError):
        moving_average(values, cycles)


def test_average_takes_its_lag_off_the_crossing():
    # a straight fall through zero at cycle 10 stays at cycle 10 after the average
    times, errors, step = response(np.interp(np.arange(250), [0, 20, 30, 60], [10.0, -10.0, 0.0, 0.0]))
    assert averaged_settling(times, errors, step, 200)["zero_crossing_cycle"] == pytest.approx(10.0, abs=1e-9)


def test_a_pattern_every_fourth_cycle_compares_equal_to_the_clean_response():
    clean = overshooting(300)
    pattern = np.where(np.arange(BEFORE + 300) % 4 == 3, -0.3, 0.0)    # on the peak at cycle 15
    times, errors, step = response(clean, static=0.7)
    raw_clean = step_settling(times, errors, step, 200)
    raw_pattern = step_settling(times, errors + pattern, step, 200)
    smooth_clean = averaged_settling(times, errors, step, 200)
    smooth_pattern = averaged_settling(times, errors + pattern, step, 200)

    # the raw peak lands on the pattern, the averaged one does not
    assert abs(raw_pattern["overshoot_deg"] - raw_clean["overshoot_deg"]) > 0.2
    assert smooth_pattern["overshoot_deg"] == pytest.approx(smooth_clean["overshoot_deg"], abs=1e-9)
    assert smooth_pattern["zero_crossing_cycle"] == pytest.approx(smooth_clean["zero_crossing_cycle"], abs=1e-9)
    assert crossing_difference_pct(smooth_clean["zero_crossing_cycle"], smooth_pattern["zero_crossing_cycle"]) \
        == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("run, model, expected", [(20.0, 24.0, 20.0), (24.0, 20.0, 100 / 6)])
def test_crossing_difference_in_percent_of_the_run(run, model, expected):
    assert crossing_difference_pct(run, model) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("run, model", [(None, 20.0), (20.0, None), (0.0, 20.0)])
def test_a_missing_crossing_fails(run, model):
    with pytest.raises(MeasureError):
        crossing_difference_pct(run, model)


# RECORD LENGTH

@pytest.mark.parametrize("tau", [30.0, 69.0])
def test_tail_time_constant_of_an_overshoot_and_slow_tail(tau):
    k = np.arange(1500)
    deviation = 10 * np.exp(-k / 5.0) * np.cos(k / 8.0) - 2.0 * np.exp(-k / tau)
    found, amplitude = tail_time_constant(deviation)
    assert found == pytest.approx(tau, rel=0.02)
    assert amplitude == pytest.approx(2.0, rel=0.05)


@pytest.mark.parametrize("deviation", [np.full(300, 0.5), np.full(300, np.nan), 0.5 * np.exp(np.arange(300) / 100.0),
                                       np.full(5, 0.5)])
def test_tail_without_a_decay_fails(deviation):
    with pytest.raises(MeasureError):
        tail_time_constant(deviation)


def test_record_ends_where_the_tail_drifts_under_its_share():
    tau, amplitude = 40.0, 3.0
    cycles = record_cycles(tau, amplitude, margin=4.0)
    drift = amplitude * np.exp(-(cycles - 32) / tau) * (1 - np.exp(-32 / tau))
    assert 0.025 * np.exp(-1 / tau) <= drift <= 0.025
    slow = record_cycles(2.3 * tau, amplitude, margin=4.0)
    assert slow >= 1.8 * cycles
    assert amplitude * np.exp(-(slow - 32) / (2.3 * tau)) * (1 - np.exp(-32 / (2.3 * tau))) <= 0.025


@pytest.mark.parametrize("tau, amplitude", [(0.0, 1.0), (-5.0, 1.0), (10.0, -1.0)])
def test_record_of_a_bad_tail_fails(tau, amplitude):
    with pytest.raises(MeasureError):
        record_cycles(tau, amplitude)
