import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.quad import (check_drive, check_frequency, duty_cycles, mean_over_time, phase_deviations, quad_figures,
                          side_amplitude)
from measure.wave import MeasureError

ROOT = Path(__file__).resolve().parents[1]
LO = 5.25e9
PERIOD = 1 / LO


def trapezoid(time, delay=0.0, duty=0.5, amplitude=0.3, edge=10e-12):
    """Trapezoid of the LO period that rises through zero at delay, with edges between samples."""
    phase = np.mod((time - delay) / PERIOD, 1.0)
    half = edge / PERIOD / 2
    level = np.interp(phase, [0, half, duty - half, duty + half, 1 - half, 1], [0, 1, 1, -1, -1, 0])
    return amplitude * level


@pytest.fixture
def time():
    return np.arange(0, 12 * PERIOD, 0.9e-12)


# PHASE

def test_quadrature_reads_zero(time):
    i = trapezoid(time, delay=20e-12)
    q = trapezoid(time, delay=20e-12 + PERIOD / 4)
    assert np.allclose(phase_deviations(time, i, q), 0.0, atol=0.02)


def test_known_error_on_rising_edge_only(time):
    i = trapezoid(time, delay=20e-12)
    # Q rises 3 degrees late and falls on time, so its duty is short by 3 degrees
    late = 3 / 360 * PERIOD
    q = trapezoid(time, delay=20e-12 + PERIOD / 4 + late, duty=0.5 - 3 / 360)
    deviations = phase_deviations(time, i, q)
    assert deviations.size == 2 * 11
    assert np.allclose(deviations[:11], 3.0, atol=0.05)
    assert np.allclose(deviations[11:], 0.0, atol=0.05)


def test_swapped_outputs_read_far_off(time):
    i = trapezoid(time, delay=20e-12)
    q = trapezoid(time, delay=20e-12 + PERIOD / 4)
    assert np.allclose(phase_deviations(time, q, i), 180.0, atol=0.05)


def test_inverted_q_reads_far_off(time):
    i = trapezoid(time, delay=20e-12)
    q = trapezoid(time, delay=20e-12 + PERIOD / 4)
    assert np.allclose(phase_deviations(time, i, -q), 180.0, atol=0.05)


def test_lead_and_lag_keep_their_sign(time):
    i = trapezoid(time, delay=20e-12)
    lag = trapezoid(time, delay=20e-12 + PERIOD / 4 + 2 / 360 * PERIOD)
    lead = trapezoid(time, delay=20e-12 + PERIOD / 4 - 2 / 360 * PERIOD)
    assert np.allclose(phase_deviations(time, i, lag), 2.0, atol=0.05)
    assert np.allclose(phase_deviations(time, i, lead), -2.0, atol=0.05)


# DUTY

def test_duty_of_known_signal(time):
    assert np.allclose(duty_cycles(time, trapezoid(time, delay=5e-12, duty=0.47)), 47.0, atol=0.05)
    assert np.allclose(duty_cycles(time, trapezoid(time, delay=5e-12, duty=0.53)), 53.0, atol=0.05)


def test_inverted_signal_gives_complement(time):
    signal = trapezoid(time, delay=5e-12, duty=0.47)
    assert np.allclose(duty_cycles(time, -signal), 53.0, atol=0.05)


# WORST OVER RUNS

def run(time, rising_error_deg=0.0, duty=0.5):
    """I and Q of one run, Q late by the error on its rising edge only, so the falling edges read zero."""
    late = rising_error_deg / 360 * PERIOD
    i = trapezoid(time, delay=20e-12, duty=duty)
    q = trapezoid(time, delay=20e-12 + PERIOD / 4 + late, duty=duty - rising_error_deg / 360)
    return (time, i, q, LO)


def test_worst_run_first(time):
    # I duties 50, 51.5 and 49 %, Q duties 49.31, 51.22 and 49.14 %
    runs = [run(time, 2.5, 0.50), run(time, 1.0, 0.515), run(time, -0.5, 0.49)]
    figures = quad_figures(runs)
    assert figures["iq_error_deg"] == pytest.approx(2.5, abs=0.05)
    assert figures["duty_min_pct"] == pytest.approx(49.0, abs=0.05)
    assert figures["duty_max_pct"] == pytest.approx(51.5, abs=0.05)


def test_worst_run_last(time):
    # I duties 49, 51.5 and 50 %, Q duties 49.14, 51.22 and 50.69 %
    runs = [run(time, -0.5, 0.49), run(time, 1.0, 0.515), run(time, -2.5, 0.50)]
    figures = quad_figures(runs)
    assert figures["iq_error_deg"] == pytest.approx(2.5, abs=0.05)
    assert figures["duty_min_pct"] == pytest.approx(49.0, abs=0.05)
    assert figures["duty_max_pct"] == pytest.approx(51.5, abs=0.05)


def test_figures_reject_a_run_at_the_wrong_frequency(time):
    good = run(time, 0.5)
    undivided = (time, *run(time, 0.5)[1:3], LO / 2)
    for runs in ([good, undivided], [undivided, good]):
        with pytest.raises(MeasureError, match="expected"):
            quad_figures(runs)


# TANK DRIVE

def test_side_amplitude_of_known_sine():
    phase = np.linspace(0, 8 * np.pi, 2001)
    assert side_amplitude(1.5 + 0.15 * np.sin(phase)) == pytest.approx(0.15, rel=1e-4)


def test_drive_reports_least_side():
    assert check_drive([0.152, 0.137, 0.150], 0.15) == pytest.approx(0.137)
    assert check_drive([0.137, 0.158], 0.15) == pytest.approx(0.137)


def test_drive_off_target_fails_in_both_orders():
    for amplitudes in ([0.15, 0.151, 0.161], [0.133, 0.15, 0.151], [0.25, 0.15], [0.15, 0.075]):
        with pytest.raises(MeasureError, match="swings"):
            check_drive(amplitudes, 0.15)
    with pytest.raises(MeasureError):
        check_drive([], 0.15)


# SUPPLY AVERAGE

def test_mean_over_uneven_steps():
    time = np.array([0.0, 1.0, 1.5, 4.0])
    current = np.array([2.0, 2.0, 4.0, 4.0])
    # 2 for 1 s, a ramp from 2 to 4 over 0.5 s, then 4 for 2.5 s
    assert mean_over_time(time, current) == pytest.approx((2.0 + 1.5 + 10.0) / 4.0)


def test_mean_rejects_bad_time():
    with pytest.raises(MeasureError):
        mean_over_time(np.array([0.0, 1.0, 1.0]), np.array([1.0, 2.0, 3.0]))


# BAD INPUT

def test_flat_output_fails(time):
    with pytest.raises(MeasureError, match="swings"):
        phase_deviations(time, trapezoid(time), np.full(time.size, 0.01))


def test_too_short_fails():
    time = np.arange(0, 2 * PERIOD, 1e-12)
    with pytest.raises(MeasureError, match="rising crossings"):
        duty_cycles(time, trapezoid(time))


def test_glitch_fails(time):
    signal = trapezoid(time, delay=20e-12)
    glitch = np.argmin(np.abs(time - (20e-12 + PERIOD * 0.25)))
    signal[glitch:glitch + 3] = -0.1
    with pytest.raises(MeasureError, match="irregular"):
        duty_cycles(time, signal)


def test_undivided_output_fails(time):
    with pytest.raises(MeasureError, match="expected"):
        check_frequency(time, trapezoid(time), 2 * LO)


def test_no_runs_fail():
    with pytest.raises(MeasureError):
        quad_figures([])


def run_script(folder, vdd="1.5"):
    environment = {"PATH": "/usr/bin:/bin"}
    if vdd is not None:
        environment["SIGNOFF_VDD"] = vdd
    return subprocess.run([sys.executable, str(ROOT / "benches" / "quad.py"), str(folder)],
                          capture_output=True, text=True, env=environment)


def write_runs(folder, error_deg=1.0, drive=0.15, divider_error_deg=0.6):
    for suffix, clock in (("10p50.dat", 10.50e9), ("10p85.dat", 10.85e9)):
        period = 2 / clock
        t = np.arange(0, 12 * period, 0.9e-12)
        scaled = t * PERIOD / period
        i = trapezoid(scaled, delay=20e-12)
        q = trapezoid(scaled, delay=20e-12 + PERIOD / 4 + error_deg / 360 * PERIOD)
        tank_p = 1.5 + drive * np.sin(2 * np.pi * clock * t)
        tank_n = 1.5 - drive * np.sin(2 * np.pi * clock * t)
        np.savetxt(folder / f"quad_{suffix}", np.column_stack([t, i, t, q, t, tank_p, t, tank_n]))
        q = trapezoid(scaled, delay=20e-12 + PERIOD / 4 + divider_error_deg / 360 * PERIOD)
        np.savetxt(folder / f"divider_{suffix}", np.column_stack([t, i, t, q]))
    t = np.linspace(0, 2e-9, 50)
    currents = [np.full(t.size, amps) for amps in (2.8e-3, 1.5e-3, 1.6e-3)]
    np.savetxt(folder / "supply_10p50.dat", np.column_stack([column for c in currents for column in (t, c)]))


def test_script_prints_figures(tmp_path):
    write_runs(tmp_path)
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["iq_error_deg"]) == pytest.approx(1.0, abs=0.05)
    assert float(figures["divider_iq_error_deg"]) == pytest.approx(0.6, abs=0.05)
    assert float(figures["duty_min_pct"]) == pytest.approx(50.0, abs=0.05)
    assert float(figures["drive_mv"]) == pytest.approx(150.0, abs=0.1)
    assert float(figures["quad_div2_power_mw"]) == pytest.approx(4.2, abs=0.01)
    assert float(figures["lo_buf_q_power_mw"]) == pytest.approx(2.4, abs=0.01)


def test_script_fails_on_missing_and_garbled_files(tmp_path):
    missing = run_script(tmp_path)
    assert missing.returncode != 0
    assert "no such waveform file" in missing.stderr
    assert "iq_error_deg" not in missing.stdout

    (tmp_path / "quad_10p50.dat").write_text("1e-9 0.1 1e-9\nnot numbers\n")
    (tmp_path / "quad_10p85.dat").write_text("")
    garbled = run_script(tmp_path)
    assert garbled.returncode != 0
    assert "quad:" in garbled.stderr
    assert "iq_error_deg" not in garbled.stdout


def test_script_fails_without_supply_voltage(tmp_path):
    write_runs(tmp_path)
    result = run_script(tmp_path, vdd=None)
    assert result.returncode != 0
    assert "SIGNOFF_VDD" in result.stderr


def test_script_fails_without_supply_file(tmp_path):
    write_runs(tmp_path)
    (tmp_path / "supply_10p50.dat").unlink()
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "supply_10p50.dat" in result.stderr


def test_script_fails_without_divider_file(tmp_path):
    write_runs(tmp_path)
    (tmp_path / "divider_10p85.dat").unlink()
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "divider_10p85.dat" in result.stderr
    assert "iq_error_deg" not in result.stdout


def test_script_fails_on_a_drive_off_target(tmp_path):
    write_runs(tmp_path, drive=0.25)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "swings" in result.stderr


def test_divider_alone_script_reads_the_folder_it_is_given(tmp_path):
    clock = 10.85e9
    period = 2 / clock
    t = np.arange(0, 12 * period, 0.9e-12)
    scaled = t * PERIOD / period
    i = trapezoid(scaled, delay=20e-12)
    q = trapezoid(scaled, delay=20e-12 + PERIOD / 4 + 0.5 / 360 * PERIOD)
    ckp = 1.5 + 0.15 * np.sin(2 * np.pi * clock * t)
    ckn = 1.5 - 0.15 * np.sin(2 * np.pi * clock * t)
    np.savetxt(tmp_path / "quad_alone.dat", np.column_stack([t, i, t, q, t, ckp, t, ckn]))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "quad_alone.py"), str(tmp_path)],
                            capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["iq_error_deg"]) == pytest.approx(0.5, abs=0.05)
