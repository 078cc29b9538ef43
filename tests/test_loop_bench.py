import re
import subprocess
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

import benches.loop.balance as balance
import benches.loop.compare as compare
import benches.loop.fit as fit_module
import benches.loop.report as report
import benches.loop.runs as runs
from benches.loop import logic
from benches.loop.compare import pfd_reset
from benches.loop.fit import _lock_from_quadratic, predicted_frequency, twin_parameters
from measure.settle import record_cycles
from benches.loop.netlist import F_LOCK, BenchError
from measure.wave import MeasureError
from sim.ngspice import corner_named

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 1 / 350e6


def loop_edges(errors_deg, ratio=31, start=5e-9):
    """Reference, feedback and oscillator edges of a loop whose phase error follows errors_deg."""
    errors_deg = np.asarray(errors_deg, dtype=float)
    ref = start + PERIOD * np.arange(errors_deg.size)
    fb = ref + errors_deg / 360 * PERIOD
    span = np.concatenate([[2 * fb[0] - fb[1]], fb, [2 * fb[-1] - fb[-2]]])
    osc = np.concatenate([np.linspace(a, b, ratio, endpoint=False) for a, b in zip(span[:-1], span[1:])])
    return ref, fb, osc


def stepped_run(before, after, step_share=0.25, balance=0.5, commanded=10.0):
    """A run's edges with the phase errors before and after a step that comes step_share of a period
    ahead of the first edge after it, with the balance and the commanded start of its bench."""
    errors = np.concatenate([before, after])
    ref, fb, osc = loop_edges(errors)
    return dict(ref=ref, fb=fb, osc=osc, step=ref[len(before)] - step_share * PERIOD, wave={}, balance_deg=balance,
                commanded_deg=commanded)


# LOCK AROUND THE STEP

def test_lock_after_the_step_is_decided_after_it():
    # settled before the step, slipping by 0.05 degrees a cycle after it
    stats = stepped_run(np.full(100, 0.5), 10.0 + 0.05 * np.arange(100))
    first, last, times, errors = report.settle_after_step(stats)
    assert first["locked"] == 1
    assert last["locked"] == 0
    assert last["failed"] == ["drift"]
    assert times.size == 200 and errors[150] == pytest.approx(12.5, abs=1e-6)


def test_lock_before_the_step_is_decided_before_it():
    stats = stepped_run(0.5 + 0.05 * np.arange(100), np.full(100, 0.5))
    first, last, _, _ = report.settle_after_step(stats)
    assert (first["locked"], last["locked"]) == (0, 1)


def test_settling_report_follows_the_cycles_after_the_step(tmp_path, capsys):
    stats = stepped_run(np.full(100, 0.5), 10.0 + 0.05 * np.arange(100))
    stats.update(seconds=60.0, points=1000)
    assert report.report_settling("settling", stats, tmp_path) == 0
    printed = capsys.readouterr().out
    assert "settling_locked_before_step = 1" in printed
    assert "settling_locked_after_step = 0" in printed


@pytest.mark.parametrize("slope, expected", [(0.0, 1), (0.05, 0)])
def test_a_run_without_a_step_is_judged_over_its_last_cycles(slope, expected, capsys):
    # settling from 10 degrees, then flat or slipping over the last 40 cycles
    errors = np.concatenate([10.0 * np.exp(-np.arange(160) / 20.0), slope * np.arange(40)])
    ref, fb, osc = loop_edges(errors)
    stats = dict(ref=ref, fb=fb, osc=osc, wave={}, seconds=600.0, points=30000, balance_deg=0.0, commanded_deg=10.0)
    assert report.report_unstepped("full", stats) == expected
    printed = capsys.readouterr().out
    assert f"full_locked_at_end = {expected}" in printed
    assert "full_points = 30000" in printed


# VERDICT OF THE SETTLING RUN

# Drift of the feedback phase a reference cycle, in degrees, for an oscillator off by one hertz
DEGREES_PER_HZ = 360 / (31 * 350e6)


def verdict(before, after, folder, balance=0.4):
    stats = stepped_run(before, after, balance=balance)
    stats.update(seconds=60.0, points=1000)
    first, _, _, _ = report.settle_after_step(stats)
    return report.report_settling("settling", stats, folder), first


def test_a_correct_trajectory_passes_the_verdict(tmp_path):
    # from the 10 degree start down to a balance of 0.4 degree, and the same after the step
    before = 0.4 + 9.6 * np.exp(-np.arange(300) / 20.0)
    after = 0.4 + 10.0 * np.exp(-np.arange(300) / 20.0)
    locked, _ = verdict(before, after, tmp_path)
    assert locked == 1


def test_a_trajectory_held_at_ten_degrees_with_slow_drift_fails(tmp_path, capsys):
    # 126 kHz of leakage drift from the 10 degree start: still near 8.8 degrees before the step,
    # which the old window of 30 degrees took as locked
    drift = -126e3 * DEGREES_PER_HZ
    before = 10.0 + drift * np.arange(290)
    after = before[-1] + drift * np.arange(1, 301)
    locked, first = verdict(before, after, tmp_path)
    assert first["locked"] == 1
    assert first["static_error_deg"] == pytest.approx(8.85, abs=0.05)
    assert locked == 0
    assert "settling_at_balance = 0" in capsys.readouterr().out


def test_a_dead_pump_fails_on_the_drift_from_the_start_offset(tmp_path):
    # the twin 1 MHz slow and nothing to pull it in
    drift = 1e6 * DEGREES_PER_HZ
    errors = 10.0 + drift * np.arange(600)
    locked, first = verdict(errors[:300], errors[300:] + 10.0, tmp_path)
    assert drift * 32 > 1.0
    assert first["failed"] == ["drift"]
    assert locked == 0


def test_a_run_without_its_balance_fails(tmp_path):
    stats = stepped_run(np.full(100, 0.5), np.full(300, 0.5))
    del stats["balance_deg"]
    stats.update(seconds=60.0, points=1000)
    with pytest.raises(MeasureError, match="balance_deg"):
        report.report_settling("settling", stats, tmp_path)


def test_too_few_cycles_around_the_step_fail():
    with pytest.raises(MeasureError):
        report.settle_after_step(stepped_run(np.full(20, 0.5), np.full(100, 0.5)))


def test_the_after_step_decision_is_held_to_the_record():
    # steady for the record after the step, then drifting in the cycles that follow it
    after = np.concatenate([np.full(report.SETTLE_RECORD, 0.5), 0.5 + 0.05 * np.arange(100)])
    first, last, times, _ = report.settle_after_step(stepped_run(np.full(100, 0.5), after))
    assert (first["locked"], last["locked"]) == (1, 1)
    assert times.size == 200 + report.SETTLE_RECORD


def test_the_record_is_long_enough_for_a_late_tail():
    # a tail 0.4 degree below the static error that comes back between cycles 165 and 190
    deviation = np.concatenate([10.0 * np.exp(-np.arange(120) / 12.0) - 0.4 * (1 - np.exp(-np.arange(120) / 6.0)),
                                np.full(45, -0.4), np.linspace(-0.4, 0.0, 25), np.zeros(200)])
    run = record(deviation, 0.9)
    responses, _ = report.agreement(run, record(falling(18.0), 0.4, before=1000, start=-0.5 * PERIOD))
    # it comes within 0.3 degree a quarter of the way up its return
    assert responses["run"]["settle_time"] / PERIOD == pytest.approx(171, abs=1)


def test_lock_count_is_lo_ctrl_s_in_reference_cycles():
    source = (ROOT / "rtl" / "lo_ctrl.sv").read_text()
    acquire = int(re.search(r"AcquireCycles\s*=\s*(\d+)", source).group(1))
    cycles = int(re.search(r"LockCycles\s*=\s*(\d+)", source).group(1))
    assert logic.lock_clocks() == acquire + cycles == 192
    assert report.LOCK_COUNT == 4 * (acquire + cycles)
    edges = dict(ref=np.arange(report.LOCK_COUNT))
    assert report.short_of_lock_count(edges) is None
    assert "lock count of 768" in report.short_of_lock_count(dict(ref=np.arange(767)))


@pytest.mark.parametrize("missing", ["AcquireCycles", "LockCycles"])
def test_lock_clocks_need_both_counts(missing):
    source = "localparam int AcquireCycles = 64;\nlocalparam int LockCycles    = 128;\n"
    assert logic.lock_clocks(source) == 192
    with pytest.raises(BenchError, match=missing):
        logic.lock_clocks(source.replace(missing, "Other"))


@pytest.mark.parametrize("results", [[1, 0], [0, 1], [True, False, True]])
def test_one_run_out_of_lock_leaves_the_bench_unlocked(results):
    assert report.locked(results) == 0


def test_the_bench_is_locked_when_every_run_locked():
    assert report.locked([1, 1]) == 1
    assert report.locked([1]) == 1
    with pytest.raises(MeasureError):
        report.locked([])


# LO_CTRL'S LOCK IN THE SETTLING RUN

def logic_wave(lock_at, band=5, trim=16, vddl=1.2, end=3e-6):
    """lo_ctrl's outputs after the bridges: cp_en from 0.3 us, lock from lock_at, steady codes."""
    time = np.linspace(0, end, 3001)
    wave = dict(time=time, cp_en=np.where(time > 0.3e-6, vddl, 0.0),
                lock=np.where(time > lock_at, vddl, 0.0) if lock_at is not None else np.zeros_like(time))
    for bit in range(3):
        wave[f"band{bit}"] = np.full_like(time, vddl * ((band >> bit) & 1))
    for bit in range(5):
        wave[f"trim{bit}"] = np.full_like(time, vddl * ((trim >> bit) & 1))
    return dict(wave=wave, start=0.3e-6)


@pytest.mark.parametrize("band, trim", [(5, 16), (2, 9), (6, 1)])
def test_logic_lock_time_and_codes(band, trim):
    found = report.logic_lock(logic_wave(2.5e-6, band, trim))
    assert found["lock"] == 1
    assert found["time"] * 1e6 == pytest.approx(2.2, abs=2e-3)
    assert (found["band"], found["trim"]) == (band, trim)


def test_no_lock_output_gives_no_time():
    found = report.logic_lock(logic_wave(None))
    assert (found["lock"], found["time"], found["band"], found["trim"]) == (0, None, 5, 16)


def test_a_lock_lost_before_the_end_is_not_held():
    stats = logic_wave(2.5e-6)
    stats["wave"]["lock"][-100:] = 0.0
    found = report.logic_lock(stats)
    assert found["lock"] == 0
    assert found["time"] * 1e6 == pytest.approx(2.2, abs=2e-3)


def test_settling_report_prints_lo_ctrl_s_lock(tmp_path, capsys):
    stats = stepped_run(0.5 + 9.5 * np.exp(-np.arange(400) / 20.0), np.full(400, 0.5))
    stats["wave"] = logic_wave(2.0e-6, 3, 16, end=stats["ref"][-1])["wave"]
    stats.update(start=0.3e-6, seconds=60.0, points=1000)
    assert report.report_settling("settling", stats, tmp_path) == 1
    printed = capsys.readouterr().out
    assert "lo_ctrl_lock = 1" in printed
    assert "lo_ctrl_lock_time_us = 1.70" in printed
    assert "lo_ctrl_band = 3" in printed and "lo_ctrl_trim = 16" in printed


# MODEL AGAINST TRANSISTORS

@pytest.mark.parametrize("run, model, expected", [(0.1e-6, 0.15e-6, 50.0), (0.15e-6, 0.1e-6, 100 / 3)])
def test_settle_error_is_taken_over_the_run_s_time(run, model, expected):
    assert report.settle_error_pct(run, model) == pytest.approx(expected, rel=1e-9)


def test_settle_error_needs_a_run_time():
    with pytest.raises(MeasureError):
        report.settle_error_pct(0.0, 1e-7)


def record(deviation, static, before=100, start=0.0):
    errors = np.concatenate([np.full(before, static), static + np.asarray(deviation)])
    times = start + PERIOD * np.arange(errors.size)
    return dict(times=times, errors=errors, step_time=times[before] - 0.25 * PERIOD)


def falling(tau, cycles=400):
    return 10.0 * np.exp(-np.arange(cycles) / tau)


def test_agreement_of_two_known_responses():
    # the model, on its own clock and static error, takes 1.5 times the run's time constant
    run = record(falling(12.0, 250), -2.9, start=1e-6)
    model = record(falling(18.0), 0.4, before=1000, start=-0.5 * PERIOD)
    responses, error = report.agreement(run, model)
    assert responses["run"]["static_error_deg"] == pytest.approx(-2.9)
    assert responses["model"]["static_error_deg"] == pytest.approx(0.4)
    assert responses["run"]["settle_time"] == pytest.approx(12 * np.log(10 / 0.3) * PERIOD, abs=0.01 * PERIOD)
    assert responses["model"]["settle_time"] == pytest.approx(18 * np.log(10 / 0.3) * PERIOD, abs=0.01 * PERIOD)
    assert error == pytest.approx(50.0, abs=0.2)


def test_agreement_holds_both_to_one_record_length():
    run = record(falling(12.0, 150), 0.0)
    model = record(falling(18.0), 0.0)
    with pytest.raises(MeasureError, match="shorter than"):
        report.agreement(run, model)


def test_report_agreement_prints_both_responses(monkeypatch, capsys):
    # A run that falls in 8 cycles and overshoots by 1 degree against a model that falls in 12 and
    # overshoots by 2, each about its own static error
    def shape(fall, overshoot):
        return np.interp(np.arange(300), [0, fall, fall + 5, fall + 15], [10.0, 0.0, -overshoot, 0.0])

    run_errors = np.concatenate([np.full(100, -2.9), -2.9 + shape(8, 1.0)])
    ref, fb, osc = loop_edges(run_errors)
    stats = dict(ref=ref, fb=fb, osc=osc, step=ref[100] - 0.25 * PERIOD, wave={})
    model = record(shape(12, 2.0), 0.4, before=1000, start=-0.5 * PERIOD)
    monkeypatch.setattr(report, "pfd_reset", lambda *args: 134e-12)
    monkeypatch.setattr(report, "loop_params", lambda *args: SimpleNamespace(pfd_reset=134e-12,
                                                                          detector_gain=lambda: 170e-6))
    monkeypatch.setattr(report, "model_settle", lambda *args, **kwargs: model)
    fit = dict(band=3, kvco=850e6, vlock=0.64)
    error = report.report_agreement("settling", stats, corner_named("tt"), fit, {}, 10.0)
    figures = dict(re.findall(r"^(\S+) = (\S+)$", capsys.readouterr().out, re.M))

    # back inside 0.3 degrees at cycle 8 + 5 + 10 * 0.7 for the run (overshoot 1) and
    # 12 + 5 + 10 * 0.85 for the model (overshoot 2)
    run_time, model_time = 20.0 * PERIOD, 25.5 * PERIOD
    assert float(figures["transistor_settle_time_us"]) == pytest.approx(run_time * 1e6, abs=1e-4)
    assert float(figures["model_settle_time_us"]) == pytest.approx(model_time * 1e6, abs=1e-4)
    assert float(figures["transistor_zero_crossing_cycle"]) == pytest.approx(8.0)
    assert float(figures["model_zero_crossing_cycle"]) == pytest.approx(12.0)
    assert float(figures["transistor_overshoot_deg"]) == pytest.approx(1.0)
    assert float(figures["model_overshoot_deg"]) == pytest.approx(2.0)
    assert float(figures["transistor_step_static_error_deg"]) == pytest.approx(-2.9, abs=1e-3)
    assert float(figures["model_step_static_error_deg"]) == pytest.approx(0.4, abs=1e-3)
    assert error == pytest.approx(100 * (model_time - run_time) / run_time, rel=1e-6)
    assert float(figures["settle_error_pct"]) == pytest.approx(27.5, abs=0.05)

    # the averaged crossings lie within a cycle of the raw ones, and the differences follow them
    run_crossing = float(figures["transistor_zero_crossing_avg_cycle"])
    model_crossing = float(figures["model_zero_crossing_avg_cycle"])
    assert run_crossing == pytest.approx(8.0, abs=1.0) and model_crossing == pytest.approx(12.0, abs=1.0)
    assert float(figures["zero_crossing_diff_pct"]) == pytest.approx(
        100 * (model_crossing - run_crossing) / run_crossing, abs=0.1)
    assert float(figures["overshoot_diff_deg"]) == pytest.approx(
        float(figures["model_overshoot_avg_deg"]) - float(figures["transistor_overshoot_avg_deg"]), abs=2e-3)
    assert float(figures["overshoot_diff_deg"]) == pytest.approx(1.0, abs=0.2)


def test_averaged_agreement_of_a_run_with_the_pattern_and_a_clean_model():
    deviation = 10.0 * np.exp(-np.arange(300) / 6.0) * np.cos(np.arange(300) / 5.0)
    run = record(deviation, 0.9)
    run["errors"] = run["errors"] + np.where(np.arange(run["errors"].size) % 4 == 1, 0.3, 0.0)
    model = record(deviation, 0.4, before=1000, start=-0.5 * PERIOD)
    _, crossing, overshoot = report.averaged_agreement(run, model)
    assert crossing == pytest.approx(0.0, abs=1e-6)
    assert overshoot == pytest.approx(0.0, abs=1e-9)


# RECORD LENGTH AND START

def test_record_length_follows_the_model_s_tail(monkeypatch):
    def model(tau):
        return record(10 * np.exp(-np.arange(1500) / 5.0) - 3.0 * np.exp(-np.arange(1500) / tau), 0.4,
                      before=1000)

    lengths = {}
    for tau in (30.0, 69.0):
        monkeypatch.setattr(compare, "model_settle", lambda *args, tau=tau: model(tau))
        lengths[tau], found, amplitude = compare.record_length(None, 3, 850e6, 0.6, 10.0)
        assert found == pytest.approx(tau, rel=0.02)
        assert amplitude == pytest.approx(3.0, rel=0.05)
        assert lengths[tau] == int(np.ceil(compare.RUN_TAIL_FACTOR * record_cycles(found, amplitude)))
    assert lengths[69.0] > 1.7 * lengths[30.0]


def test_the_twin_starts_a_megahertz_slow():
    fit = dict(vlock=0.64, kvco=850e6, kvco2=0.0)
    vstart = runs.start_voltage(fit)
    assert (vstart - 0.64) * 1e3 == pytest.approx(-1e3 / 850, abs=1e-4)
    assert (predicted_frequency(fit, vstart) - F_LOCK) / 1e6 == pytest.approx(-1.0, abs=1e-6)


# BALANCE RUN

def test_balance_is_the_zero_charge_skew(monkeypatch, tmp_path):
    phases = np.array([-8.0, -4.0, -2.0, -1.0, -0.5, 0.0, 0.5, 1.0, 2.0, 4.0, 8.0])
    charges = 1.4e-15 * (phases - 0.7)    # 1.4 fC a degree about a balance of 0.7 degree
    monkeypatch.setattr(balance, "filter_and_bias", lambda *args: (dict(bias={}), dict(varactor=1e-13, vcmon=1e-14),
                                                                    None))
    monkeypatch.setattr(balance, "converter_delay", lambda *args: 60e-12)
    monkeypatch.setattr(balance, "detector_deck", lambda *args: ("deck", [], None))
    monkeypatch.setattr(balance, "read_detector", lambda *args: (phases, charges, 2e-3))
    monkeypatch.setattr(balance.Runner, "__call__", lambda self, name, text: tmp_path)
    tally = fit_module.Tally()
    found = balance.balance(corner_named("tt"), tmp_path, 0.64, tally)
    assert found["balance_deg"] == pytest.approx(0.7, abs=1e-9)
    assert tally.runs == 1

    monkeypatch.setattr(balance, "read_detector", lambda *args: (phases, -np.abs(charges) - 1e-15, 2e-3))
    with pytest.raises(BenchError, match="no balance"):
        balance.balance(corner_named("tt"), tmp_path, 0.64, tally)


# PUMP AND PFD FROM A RUN

def pulses(errors_ps, resets_ps, current=120e-6):
    """up, dn and pump current of a PFD and pump with a reset of its own in each cycle."""
    time = np.arange(0, (len(errors_ps) + 2) * PERIOD, 1e-12)
    up = np.zeros_like(time)
    dn = np.zeros_like(time)
    centres = PERIOD * (1 + np.arange(len(errors_ps)))
    for centre, error, reset in zip(centres, errors_ps, resets_ps):
        lag = error * 1e-12
        first, second = (centre, centre + lag) if lag >= 0 else (centre + lag, centre)
        end = second + reset * 1e-12
        leading, trailing = (up, dn) if lag >= 0 else (dn, up)
        leading[(time >= first) & (time < end)] = 1.2
        trailing[(time >= second) & (time < end)] = 1.2
    pump = current * (up > 0.6) - current * (dn > 0.6)
    return dict(time=time, up=up, dn=dn, pump=pump), centres


@pytest.mark.parametrize("resets", [[150, 150, 300, 150, 90], [90, 300, 150, 150, 150]])
def test_pfd_reset_is_the_median_of_unequal_cycles(resets):
    wave, centres = pulses([20, -30, 40, 10, -5], resets)
    assert pfd_reset(wave, centres, 0.6, PERIOD) == pytest.approx(150e-12, rel=0.01)


# OSCILLATOR FIT

@pytest.mark.parametrize("curvature", [-2e9, 2e9])
def test_lock_voltage_and_gain_of_a_curved_tuning_curve(curvature):
    lock, gain = 0.62, 850e6
    levels = np.array([0.6, 0.64 - 0.03, 0.64 + 0.03])
    frequencies = F_LOCK + gain * (levels - lock) + curvature * (levels - lock) ** 2
    vlock, found_gain, found_curvature = _lock_from_quadratic(levels, frequencies, 0.64)
    assert vlock == pytest.approx(lock, abs=1e-9)
    assert found_gain == pytest.approx(gain, rel=1e-9)
    assert found_curvature == pytest.approx(curvature, rel=1e-6)


def test_falling_tuning_curve_fails():
    levels = np.array([0.57, 0.6, 0.63])
    with pytest.raises(BenchError):
        _lock_from_quadratic(levels, F_LOCK - 850e6 * (levels - 0.6), 0.6)


@pytest.mark.parametrize("duty", [0.4, 0.6, 0.5])
def test_twin_threshold_gives_the_measured_duty(duty):
    # The twin's output is high where sin of the divided phase exceeds its threshold
    timing = dict(duty=duty, edge=30e-12, chain_delay=250e-12, swing=0.3, common=1.2, fb_on_rise=True)
    fit = dict(vlock=0.6, kvco=850e6, kvco2=0.0, timing=timing)
    threshold = float(dict(item.split("=") for item in twin_parameters(fit))["threshold"])
    phase = np.linspace(0, 1, 200001)[:-1]
    assert np.mean(np.sin(2 * np.pi * phase) > threshold) == pytest.approx(duty, abs=1e-3)


# OSCILLATOR FIT WITH A GUESS

class FakeOscillator:
    """A straight tuning curve a band: 10.85 GHz at lock[band] with 850 MHz/V, one run a level."""

    def __init__(self, lock):
        self.lock = lock
        self.runs = []

    def seed(self, corner, folder, band, level, tally, start=None):
        return f"seed {band}"

    def point(self, corner, folder, band, level, name, tally, nodeset, with_delay=False):
        self.runs.append((name, round(level, 4)))
        return F_LOCK + 850e6 * (level - self.lock[band]), None


def fake_fit(monkeypatch, lock, band, guess):
    import benches.loop.fit as fit
    oscillator = FakeOscillator(lock)
    monkeypatch.setattr(fit, "seed_operating_point", oscillator.seed)
    monkeypatch.setattr(fit, "tuning_point", oscillator.point)
    result = fit.fit_oscillator(corner_named("tt"), Path("."), band, lambda message: None, guess=guess)
    return result, sorted(oscillator.runs)


def test_a_good_guess_needs_only_the_runs_beside_the_middle(monkeypatch):
    result, runs = fake_fit(monkeypatch, {3: 0.64}, 3, guess=0.65)
    assert runs == [("fit_b3_fine0", 0.62), ("fit_b3_fine1", 0.68), ("fit_b3_mid", 0.6)]
    assert result["vlock"] == pytest.approx(0.64, abs=1e-6)
    assert result["kvco"] == pytest.approx(850e6, rel=1e-6)


def test_a_guess_that_misses_takes_a_second_pair_about_the_fitted_voltage(monkeypatch):
    result, runs = fake_fit(monkeypatch, {3: 0.70}, 3, guess=0.60)
    assert ("fit_b3_fine2", 0.67) in runs and ("fit_b3_fine3", 0.73) in runs
    assert result["vlock"] == pytest.approx(0.70, abs=1e-6)


def test_the_guess_is_dropped_when_the_middle_run_moves_the_band(monkeypatch):
    # band 3 reaches 10.85 GHz only at 0.85 V, band 2 at 0.62 V: the guess of band 3 must not enter
    # band 2's fit, whose pair lies about the estimate from its own middle run
    result, runs = fake_fit(monkeypatch, {3: 0.85, 2: 0.62}, 3, guess=0.85)
    assert ("fit_b3_fine0", 0.82) in runs
    assert result["band"] == 2
    assert result["vlock"] == pytest.approx(0.62, abs=1e-6)
    assert all(level < 0.8 for level in result["levels"])
    assert ("fit_b2_fine0", 0.59) in runs and ("fit_b2_fine1", 0.65) in runs


def test_no_guess_keeps_the_runs_one_after_another(monkeypatch):
    result, runs = fake_fit(monkeypatch, {3: 0.64}, 3, guess=None)
    assert runs == [("fit_b3_fine0", 0.61), ("fit_b3_fine1", 0.67), ("fit_b3_mid", 0.6)]
    assert result["vlock"] == pytest.approx(0.64, abs=1e-6)


def test_preset_lock_voltage_from_the_fitted_band(tmp_path, monkeypatch):
    import benches.loop as loop_package  # noqa: F401
    import importlib.util
    spec = importlib.util.spec_from_file_location("loop_bench", Path(__file__).parent.parent / "benches" / "loop.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    (tmp_path / "model" / "fitted").mkdir(parents=True)
    curve = {"vctrl": [0.3, 0.6, 0.9], "freq": [10.6e9, 10.8e9, 11.1e9]}
    (tmp_path / "model" / "fitted" / "tt.json").write_text(
        '{"bands": {"3": %s, "4": {"vctrl": [0.3, 0.9], "freq": [10.9e9, 11.2e9]}}}'
        % str(curve).replace("'", '"'))
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    corner = corner_named("tt")
    assert bench.preset_lock_voltage(corner, 3) == pytest.approx(0.6 + 0.3 * 0.05 / 0.3, abs=1e-9)
    assert bench.preset_lock_voltage(corner, 4) is None
    with pytest.raises(BenchError):
        bench.preset_lock_voltage(corner, 7)


# LO_CTRL'S WRAPPER IN ICARUS

TESTBENCH = """`timescale 1ps/1ps
module wrapper_tb;
  // rst_n is low from time zero with no event, as d_cosim gives it, and no clock runs until it rises
  logic clk = 1'b0, rst_n = 1'b0, started = 1'b0;
  logic hold, cp_en, far_clr, lock, band0, band1, band2, trim0, trim1, trim2, trim3, trim4;
  int   clears = 0, enabled = -1, locked_at = -1, clocks = 0;
  loop_logic u (.clk, .rst_n, .ref_ok(1'b1), .fb_ok(1'b1), .fb4(clk), .amp_hi(1'b0), .far(1'b0),
                .vc_lo(1'b0), .vc_hi(1'b0), .hold, .cp_en, .far_clr, .lock, .band0, .band1, .band2,
                .trim0, .trim1, .trim2, .trim3, .trim4);
  initial begin
    #2000 rst_n = 1'b1;
    #3000 started = 1'b1;
  end
  always #5714 if (started) clk = !clk;
  always @(posedge clk) begin
    clocks++;
    if (far_clr === 1'b1) clears++;
    if (cp_en === 1'b1 && enabled < 0) enabled = clocks;
    if (lock === 1'b1 && locked_at < 0) locked_at = clocks;
    if (clocks == 260) begin
      $display("band=%b%b%b trim=%b%b%b%b%b clears=%0d enabled=%0d locked=%0d", band2, band1, band0,
               trim4, trim3, trim2, trim1, trim0, clears, enabled, locked_at);
      $finish;
    end
  end
endmodule
"""


def test_the_wrapper_resets_lo_ctrl_and_keeps_its_preset(tmp_path):
    vvp = tmp_path / logic.build(tmp_path, 5)
    bench = tmp_path / "wrapper_tb.sv"
    bench.write_text(TESTBENCH)
    sources = [str(path) for path in sorted((ROOT / "rtl").glob("*.sv"))]
    compiled = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(compiled), "-s", "wrapper_tb", str(bench),
                    str(tmp_path / "loop_logic.sv"), *sources], check=True, capture_output=True)
    printed = subprocess.run(["vvp", "-n", str(compiled)], check=True, capture_output=True, text=True).stdout
    found = dict(item.split("=") for item in re.search(r"band=.*", printed).group(0).split())
    assert vvp.exists()
    assert (found["band"], found["trim"]) == ("101", "10000")
    assert int(found["clears"]) >= 120
    # cp_en a few clocks after the gap clears and the cut start-up wait ends, lock a whole count later
    enabled, locked_at = int(found["enabled"]), int(found["locked"])
    assert logic.START_LEFT < enabled < logic.START_LEFT + 8
    assert locked_at - enabled == logic.lock_clocks() - 1
