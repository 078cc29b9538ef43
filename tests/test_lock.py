import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.lock import (balance_decision, cycles_per_reference, decide, free_running_errors, phase_errors,
                          run_finished, ten_cycle_decision)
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
    assert period * 1e12 == pytest.approx(PERIOD * 1e12)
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


def test_phase_ramp_is_not_locked():
    # 0.03 degrees a cycle stays within the 1 degree band over 32 cycles, and only its slope shows it
    error = -4.0 + 0.03 * (np.arange(120) - 100)
    ref, fb, osc = loop_edges(120, error_deg=error)
    result = decide(ref, fb, osc, 31)
    assert result["spread_deg"] < 1.0
    assert result["drift_deg"] == pytest.approx(0.96, abs=0.02)
    assert result["locked"] == 0
    assert result["failed"] == ["drift"]


def test_large_static_offset_is_not_locked():
    ref, fb, osc = loop_edges(120, error_deg=np.full(120, 40.0))
    result = decide(ref, fb, osc, 31)
    assert result["locked"] == 0
    assert result["failed"] == ["offset"]


# TEN CYCLES

ICP = 120e-6
OWN = 31 * 350e6 - 8e6


def correct_run(start=10.0, own=OWN):
    """A loop whose correction grows as a charge pump into a large C1 would make it."""
    free = free_running_errors(start, own, 31, PERIOD, 10)
    correction = -0.05 * start * np.arange(11) ** 1.5 / 10 ** 0.5
    predicted = free + correction
    charge = ICP * (predicted[:10] / 360 * PERIOD)
    return free, predicted, charge


def ten_cycle_edges(errors):
    ref, fb, osc = loop_edges(11, error_deg=errors)
    return ref, fb, osc


def test_correct_run_follows_the_prediction():
    free, predicted, charge = correct_run()
    ref, fb, osc = ten_cycle_edges(predicted + 0.2 * np.sin(np.arange(11)))
    result = ten_cycle_decision(ref, fb, osc, charge, predicted, OWN, 31, ICP)
    assert result["passed"] == 1
    assert result["charge_ratio"] == pytest.approx(1.0, abs=0.01)
    assert result["correction_deg"] == pytest.approx(predicted[-1] - free[-1], abs=0.3)


def test_drift_per_cycle_from_own_frequency():
    # 8 MHz low at 10.85 GHz leaves the feedback 2.11 ps later each cycle, 0.266 degrees
    free = free_running_errors(0.0, OWN, 31, PERIOD, 10)
    assert free[1] == pytest.approx(360 * (31 / OWN / PERIOD - 1), rel=1e-9)
    assert free[1] == pytest.approx(0.2656, abs=0.0005)


def test_dead_pump_fails():
    free, predicted, _ = correct_run()
    ref, fb, osc = ten_cycle_edges(free)
    result = ten_cycle_decision(ref, fb, osc, np.zeros(10), predicted, OWN, 31, ICP)
    assert result["passed"] == 0
    assert result["charge_ok"] == 0
    assert result["follow_ok"] == 0


def test_reversed_pump_fails():
    free, predicted, charge = correct_run()
    ref, fb, osc = ten_cycle_edges(free - (predicted - free))
    result = ten_cycle_decision(ref, fb, osc, -charge, predicted, OWN, 31, ICP)
    assert result["passed"] == 0
    assert result["charge_ok"] == 0
    assert result["follow_ok"] == 0


def test_phase_ramp_fails_the_prediction():
    free, predicted, charge = correct_run()
    ref, fb, osc = ten_cycle_edges(10.0 + 0.1 * np.arange(11))
    result = ten_cycle_decision(ref, fb, osc, charge, predicted, OWN, 31, ICP)
    assert result["charge_ok"] == 1
    assert result["follow_ok"] == 0
    assert result["passed"] == 0


def test_large_static_offset_fails_the_prediction():
    free, predicted, charge = correct_run(start=40.0, own=31 * 350e6)
    ref, fb, osc = ten_cycle_edges(np.full(11, 40.0))
    result = ten_cycle_decision(ref, fb, osc, charge, predicted, 31 * 350e6, 31, ICP)
    assert result["follow_ok"] == 0
    assert result["passed"] == 0


@pytest.mark.parametrize("scale, good", [(0.5, 0), (0.65, 0), (0.75, 1), (1.25, 1), (1.35, 0), (2.0, 0)])
def test_first_charge_within_thirty_percent(scale, good):
    free, predicted, charge = correct_run()
    ref, fb, osc = ten_cycle_edges(predicted)
    result = ten_cycle_decision(ref, fb, osc, charge * scale, predicted, OWN, 31, ICP)
    assert result["charge_ok"] == good


@pytest.mark.parametrize("counts, worst", [
    ([31] * 4 + [31.6] + [31] * 4 + [30.8], 31.6),
    ([30.8] + [31] * 4 + [31.6] + [31] * 4, 31.6),
    ([31.6] + [31] * 4 + [30.3] + [31] * 4, 30.3),
    ([31] * 4 + [30.3] + [31] * 4 + [31.6], 30.3),
])
def test_worst_ten_cycle_count_in_either_order(counts, worst):
    free, predicted, charge = correct_run()
    ref = 5e-9 + PERIOD * np.arange(11)
    osc = oscillator_with_counts(ref, counts)
    fb = ref + predicted / 360 * PERIOD
    result = ten_cycle_decision(ref, fb, osc, charge, predicted, OWN, 31, ICP)
    assert result["count_worst"] == pytest.approx(worst, abs=0.01)
    assert result["count_ok"] == 0


@pytest.mark.parametrize("change", ["short_charge", "nan_prediction", "few_edges", "zero_current"])
def test_garbled_ten_cycle_input_fails(change):
    free, predicted, charge = correct_run()
    ref, fb, osc = ten_cycle_edges(predicted)
    icp = ICP
    if change == "short_charge":
        charge = charge[:9]
    elif change == "nan_prediction":
        predicted = predicted.copy()
        predicted[3] = np.nan
    elif change == "few_edges":
        ref = ref[:8]
    else:
        icp = 0.0
    with pytest.raises(MeasureError):
        ten_cycle_decision(ref, fb, osc, charge, predicted, OWN, 31, icp)


# RUN COMPLETION

def test_finished_run_passes():
    run_finished("Note: run starting\nNo. of Data Rows : 100\n", 1e-6, 1e-6)


@pytest.mark.parametrize("log, last", [
    ("Error: Transient op failed, timestep too small\n", 1e-6),
    ("doAnalyses: TRAN:  Timestep too small; initial timepoint\n", 1e-6),
    ("Note: run starting\n", 0.8e-6),
    ("", 1e-6),
    ("Note: run starting\n", float("nan")),
])
def test_unfinished_or_failed_run_fails(log, last):
    with pytest.raises(MeasureError):
        run_finished(log, 1e-6, last)


# BENCH

def test_bench_fails_without_corner():
    environ = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environ["SIGNOFF_CORNER"] = "tt"
    environ["SIGNOFF_VDD"] = "1.5"
    proc = subprocess.run([sys.executable, str(ROOT / "benches" / "loop.py")], capture_output=True, text=True,
                          timeout=60, env=environ)
    assert proc.returncode != 0
    assert "SIGNOFF_PROCESS" in proc.stderr


def test_bench_rejects_unknown_corner():
    environ = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    proc = subprocess.run([sys.executable, str(ROOT / "benches" / "loop.py"), "--corner", "nokit_corner"],
                          capture_output=True, text=True, timeout=60, env=environ)
    assert proc.returncode != 0
    assert "nokit_corner" in proc.stderr


# PUMP, PFD AND FILTER FROM A RUN

def pulse_wave(errors_ps, reset_ps, current, sink=None):
    """up, dn and pump current of a PFD and pump over reference edges 2.857 ns apart."""
    time = np.arange(0, 12 * PERIOD, 1e-12)
    up = np.zeros_like(time)
    dn = np.zeros_like(time)
    centres = PERIOD * (1 + np.arange(len(errors_ps)))
    for centre, error in zip(centres, errors_ps):
        lag = error * 1e-12
        first, second = (centre, centre + lag) if lag >= 0 else (centre + lag, centre)
        end = second + reset_ps * 1e-12
        if lag >= 0:
            up[(time >= first) & (time < end)] = 1.2
            dn[(time >= second) & (time < end)] = 1.2
        else:
            dn[(time >= first) & (time < end)] = 1.2
            up[(time >= second) & (time < end)] = 1.2
    sink = current if sink is None else sink
    pump = current * (up > 0.6) - sink * (dn > 0.6)
    return dict(time=time, up=up, dn=dn, pump=pump), centres


def test_charge_current_and_reset_of_known_pulses():
    from benches.loop.compare import pfd_reset, pump_currents
    from measure.charge import cycle_charges
    errors = [79, 60, -40, 20]
    wave, centres = pulse_wave(errors, 150, 120e-6)
    charge = cycle_charges(wave["time"], wave["pump"], centres, PERIOD)
    assert charge * 1e15 == pytest.approx(0.12 * np.array(errors), rel=0.03)
    assert pump_currents(wave, centres, charge, 0.6, PERIOD) == pytest.approx((120e-6, 120e-6), rel=0.03)
    assert pfd_reset(wave, centres, 0.6, PERIOD) == pytest.approx(150e-12, rel=0.03)


@pytest.mark.parametrize("source, sink", [(120e-6, 90e-6), (90e-6, 120e-6)])
def test_unequal_pump_currents_in_either_order(source, sink):
    from benches.loop.compare import pump_currents
    from measure.charge import cycle_charges
    wave, centres = pulse_wave([79, 60, -40, 20, -70], 150, source, sink)
    found = pump_currents(wave, centres, cycle_charges(wave["time"], wave["pump"], centres, PERIOD), 0.6, PERIOD)
    assert found == pytest.approx((source, sink), rel=0.03)


def test_dead_pump_has_no_current():
    from benches.loop.compare import pump_currents
    from measure.charge import cycle_charges
    wave, centres = pulse_wave([79, 60, 40, 20], 150, 0.0)
    with pytest.raises(MeasureError):
        pump_currents(wave, centres, cycle_charges(wave["time"], wave["pump"], centres, PERIOD), 0.6, PERIOD)


def test_static_error_gives_mismatch():
    from benches.loop.compare import static_mismatch
    # 2 degrees of lag held against a 150 ps reset needs dn 10.6% stronger than up
    assert static_mismatch(2.0, 150e-12, PERIOD) == pytest.approx(2 / 360 * PERIOD / 150e-12, rel=1e-9)
    assert static_mismatch(2.0, 150e-12, PERIOD) == pytest.approx(0.1058, abs=0.0005)


def test_filter_parts_by_net():
    from benches.loop.fit import filter_parts
    text = "\n".join([".subckt lpf in vctrl hold vmid gnd",
                      "XR1 in zero gnd rppd w=1u l=38.5u b=0    ; comment",
                      "XC1 zero gnd cap_cmim w=96.6u l=96.6u",
                      "XC2 in gnd cap_cmim w=14.1u",
                      "+ l=14.1u",
                      "XMh in hold vmid gnd sg13_lv_nmos w=4u l=0.13u",
                      "Cw1 vctrl gnd 10f", ".ends"])
    parts = filter_parts(text)
    assert [(part["name"], part["kind"], part["nets"]) for part in parts] == [
        ("XR1", "rppd", ("in", "zero")), ("XC1", "cap_cmim", ("zero", "gnd")), ("XC2", "cap_cmim", ("in", "gnd")),
        ("Cw1", "c", ("vctrl", "gnd"))]
    assert parts[2]["params"] == "w=14.1u l=14.1u"


# REFERENCE SOURCE

def pulse_value(time, low, high, delay, rise, fall, width, period):
    """SPICE pulse(low high delay rise fall width period) at the given times."""
    phase = np.mod(np.asarray(time) - delay, period)
    value = np.where(phase < rise, low + (high - low) * phase / rise, high)
    value = np.where((phase >= rise + width) & (phase < rise + width + fall),
                     high + (low - high) * (phase - rise - width) / fall, value)
    value = np.where(phase >= rise + width + fall, low, value)
    return np.where(np.asarray(time) < delay, low, value)


def test_reference_is_high_at_dc_and_rises_at_the_aligned_time():
    from benches.loop.netlist import REFERENCE_EDGE, bench_circuit, reference_alter
    from benches.loop.runs import _reference
    from sim.ngspice import corner_named

    corner = corner_named("tt")
    held = [line for line in bench_circuit(corner, 2, pump=False).splitlines() if line.startswith("Vref ")]
    assert held == [f"Vref ref_drive 0 {corner.vddl}"]
    quiet = _reference(corner).split("pulse(")[1].rstrip(")").split()
    assert float(quiet[0]) == corner.vddl and float(quiet[1]) == 0

    aligned = 7.3e-9
    lines = reference_alter(corner, "aligned").splitlines()
    fall = aligned - float(lines[0].split(" - ")[1])
    fields = lines[1].split("= [")[1].rstrip(" ]").split()
    levels, timing = [float(value) for value in fields[:2]], [float(value) for value in fields[3:]]
    assert fall < aligned - 0.4 * PERIOD
    time = np.arange(fall - 1e-9, fall + 5 * PERIOD, 1e-12)
    wave = pulse_value(time, *levels, fall, *timing)
    assert wave[0] == corner.vddl
    rising = time[1:][(wave[:-1] < corner.vddl / 2) & (wave[1:] >= corner.vddl / 2)]
    assert rising[0] == pytest.approx(aligned + REFERENCE_EDGE / 2, abs=2e-12)
    assert np.diff(rising) == pytest.approx(PERIOD, abs=2e-12)


# LOCK DECISION CASES

@pytest.mark.parametrize("offset, locked", [(-40.0, 0), (40.0, 0), (29.0, 1), (31.0, 0), (-29.0, 1), (-31.0, 0)])
def test_static_offset_limit_is_thirty_degrees_either_way(offset, locked):
    ref, fb, osc = loop_edges(120, error_deg=np.full(120, offset))
    result = decide(ref, fb, osc, 31)
    assert result["static_error_deg"] == pytest.approx(offset, abs=1e-6)
    assert result["locked"] == locked
    assert result["failed"] == ([] if locked else ["offset"])


def steady_oscillator(ref, ratio=31):
    """Oscillator edges at exactly ratio a reference cycle, whatever the feedback does."""
    return ref[0] + PERIOD / ratio * np.arange(-ratio, ratio * (ref.size + 1))


@pytest.mark.parametrize("dither, locked", [(3.0, 0), (0.9, 1)])
def test_zero_mean_dither_is_held_by_the_spread(dither, locked):
    error = 0.5 + dither * (-1.0) ** np.arange(120)
    ref, fb, _ = loop_edges(120, error_deg=error)
    result = decide(ref, fb, steady_oscillator(ref), 31)
    assert result["drift_deg"] == pytest.approx(0.0, abs=0.2)
    assert result["spread_deg"] == pytest.approx(dither, abs=0.1)
    assert result["locked"] == locked
    assert result["failed"] == ([] if locked else ["spread"])


@pytest.mark.parametrize("spike", [2.0, -2.0])
def test_one_cycle_off_the_band_in_either_direction_is_not_locked(spike):
    error = np.full(120, 0.5)
    error[110] += spike
    ref, fb, _ = loop_edges(120, error_deg=error)
    assert decide(ref, fb, steady_oscillator(ref), 31)["failed"] == ["spread"]


@pytest.mark.parametrize("count, locked", [(31.3, 0), (30.7, 0), (31.03, 0), (30.97, 0), (31.015, 1), (30.985, 1)])
def test_count_tolerance_is_two_hundredths_of_a_cycle(count, locked):
    counts = [31.0] * 40
    counts[35] = count
    counts[36] = 62.0 - count
    ref = 5e-9 + PERIOD * np.arange(len(counts) + 1)
    osc = oscillator_with_counts(ref, counts)
    result = decide(ref, ref, osc, 31)
    assert result["cycles_per_reference"] == pytest.approx(count, abs=0.005)
    assert result["locked"] == locked
    assert result["failed"] == ([] if locked else ["ratio"])


@pytest.mark.parametrize("line", [
    "Error: no such vector v(xtop.fb)",
    "fatal: could not allocate the matrix",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-07",
    "Warning: singular matrix:  check node xtop.zero",
    "Warning: no convergence in the transient",
])
def test_each_logged_failure_stops_the_run(line):
    log = f"Note: run starting\n{line}\nNo. of Data Rows : 100\n"
    with pytest.raises(MeasureError, match="ngspice reported"):
        run_finished(log, 1e-6, 1e-6)


# BALANCE AND START

@pytest.mark.parametrize("static, balance, locked", [(0.3, 0.0, 1), (-1.1, 0.3, 1), (1.6, 0.0, 0), (-1.0, 0.6, 0),
                                                     (8.8, 0.0, 0), (-0.5, 1.1, 0)])
def test_static_error_within_one_and_a_half_degrees_of_the_balance(static, balance, locked):
    assert balance_decision(static, balance, 10.0, 10.0)["locked"] == locked


@pytest.mark.parametrize("start, applied", [(10.0, 1), (5.5, 1), (4.5, 0), (-10.0, 0), (0.2, 0)])
def test_the_start_must_lie_on_the_commanded_side(start, applied):
    decision = balance_decision(0.5, 0.5, start, 10.0)
    assert decision["start_applied"] == applied
    assert decision["locked"] == applied


@pytest.mark.parametrize("values", [(np.nan, 0.0, 10.0, 10.0), (0.0, np.inf, 10.0, 10.0), (0.0, 0.0, 10.0, 0.0)])
def test_garbled_balance_input_fails(values):
    with pytest.raises(MeasureError):
        balance_decision(*values)
