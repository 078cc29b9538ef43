import math

import numpy as np
import pytest

from measure import spur
from measure.wave import MeasureError

PERIOD = 1 / 350e6


def square(time, delay, high=1.2, width=PERIOD / 2, edge=50e-12):
    phase = np.mod(time - delay + edge / 2, PERIOD)
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((width + edge - phase) / edge, 0, 1)
    return high * np.minimum(rising, falling)


def write_bench_files(folder, ripple=1e-3, skew=-35e-12, up=151e-6, down=149e-6):
    time = np.arange(0, 12 * PERIOD, PERIOD / 400)
    vctrl = 0.6 + 2e-4 * time / time[-1] + ripple * np.sin(2 * math.pi * 350e6 * time + 0.3)
    ref = square(time, 0.8e-9)
    fb = square(time, 0.8e-9 + skew)
    pump = np.zeros_like(time)
    up_drive = square(time, 1.1e-9, width=360e-12)
    dn_drive = square(time, 1.1e-9, width=400e-12)
    columns = []
    for vector in (vctrl, ref, fb, pump, up_drive, dn_drive):
        columns += [time, vector]
    np.savetxt(folder / "ripple.dat", np.column_stack(columns))

    (folder / "currents.txt").write_text(
        "vctrl_v up_a down_a\n"
        f"0.6 {up} {-down}\n"
        f"0.3 {up} {-down * 1.01}\n"
        f"0.9 {up} {-down * 0.995}\n")
    skews = np.array([-150e-12, -100e-12, -50e-12, 0, 50e-12])
    lines = ["skew_s charge_c"] + [f"{s} {150e-6 * (s + 35e-12)}" for s in skews]
    (folder / "charges.txt").write_text("\n".join(lines) + "\n")
    (folder / "far.txt").write_text("up_edge_s far_edge_s\n21.0e-9 21.8e-9\n")

    # 10.8 and 10.8575 GHz at 0.55 and 0.65 V, 575 MHz/V
    (folder / "tune.txt").write_text("low_v high_v\n0.55 0.65\n")
    tank_time = np.arange(0, 1.8e-9, 1.6e-12)
    for name, tone in (("oscillator_low.dat", 10.8e9), ("oscillator_high.dat", 10.8575e9)):
        swing = 0.3 * np.sin(2 * math.pi * tone * tank_time)
        np.savetxt(folder / name, np.column_stack([tank_time, 1.5 + swing, tank_time, 1.5 - swing]))


# KNOWN ANSWERS

def test_tone_amplitude_of_a_known_sine_with_drift():
    time = np.linspace(0, 10 * PERIOD, 4001)
    signal = 0.6 + 1e-3 * time / time[-1] + 2.5e-3 * np.cos(2 * math.pi * 350e6 * time + 1.0)
    assert spur.tone_amplitude(time, signal, 350e6, 4) == pytest.approx(2.5e-3, rel=0.01)


def test_tone_amplitude_ignores_the_second_harmonic():
    time = np.linspace(0, 6 * PERIOD, 3001)
    signal = 1e-3 * np.sin(2 * math.pi * 700e6 * time)
    assert spur.tone_amplitude(time, signal, 350e6, 3) < 1e-5


def test_spur_of_a_known_ripple():
    # 575 MHz/V times 1 mV over 700 MHz is 8.21e-4, or -61.71 dB, and -67.71 dBc after the divide by 2
    assert spur.spur_dbc(575e6, 1e-3) == pytest.approx(-67.71, abs=0.02)
    assert spur.spur_dbc(575e6, 2e-3) - spur.spur_dbc(575e6, 1e-3) == pytest.approx(6.02, abs=0.01)


def test_static_phase_keeps_its_sign():
    time = np.linspace(0, 6 * PERIOD, 12001)
    ref = square(time, 0.8e-9)
    late = square(time, 0.8e-9 + 40e-12)
    early = square(time, 0.8e-9 - 25e-12)
    assert spur.static_phase(time, ref, late, 0.6) == pytest.approx(40e-12, abs=1e-12)
    assert spur.static_phase(time, ref, early, 0.6) == pytest.approx(-25e-12, abs=1e-12)


def test_pulse_width_of_a_known_pulse():
    time = np.linspace(0, 4 * PERIOD, 8001)
    assert spur.pulse_width(time, square(time, 0.5e-9, width=360e-12), 0.6) == pytest.approx(360e-12, abs=2e-12)


def test_mismatch_sign_follows_up_minus_down():
    assert spur.mismatch_pct(151e-6, 149e-6) == pytest.approx(1.3333, rel=1e-3)
    assert spur.mismatch_pct(149e-6, 151e-6) == pytest.approx(-1.3333, rel=1e-3)


def test_balance_from_the_sign_change():
    skews = np.array([-150e-12, -100e-12, -50e-12, 0, 50e-12])
    rows = np.column_stack([skews, 150e-6 * (skews + 35e-12)])
    assert spur.balance_skew(rows) == pytest.approx(-35e-12, abs=1e-15)
    assert spur.balance_skew(rows[::-1]) == pytest.approx(-35e-12, abs=1e-15)


def test_whole_bench_folder(tmp_path):
    write_bench_files(tmp_path)
    figures = spur.evaluate(tmp_path)
    assert figures["spur_dbc"] == pytest.approx(-67.71, abs=0.1)
    assert figures["ripple_uv"] == pytest.approx(1000, rel=0.01)
    assert figures["static_phase_ps"] == pytest.approx(-35, abs=0.5)
    assert figures["balance_skew_ps"] == pytest.approx(-35, abs=0.01)
    assert figures["far_width_ps"] == pytest.approx(800, abs=0.01)
    assert figures["mismatch_mid_pct"] == pytest.approx(1.3333, rel=1e-3)
    assert figures["dn_pulse_ps"] == pytest.approx(400, abs=2)
    assert figures["kvco_mhz_per_v"] == pytest.approx(575, rel=0.01)
    assert figures["vco_low_ghz"] == pytest.approx(10.8, abs=0.001)


def test_falling_gain_fails(tmp_path):
    write_bench_files(tmp_path)
    (tmp_path / "tune.txt").write_text("low_v high_v\n0.65 0.55\n")
    with pytest.raises(MeasureError, match="order"):
        spur.evaluate(tmp_path)


def test_missing_oscillator_run_fails(tmp_path):
    write_bench_files(tmp_path)
    (tmp_path / "oscillator_high.dat").unlink()
    with pytest.raises(MeasureError, match="no such waveform"):
        spur.evaluate(tmp_path)


# WORST OF SEVERAL

def test_worst_picks_the_largest_magnitude_in_either_order():
    assert spur.worst([1.0, -3.0, 2.0]) == -3.0
    assert spur.worst([2.0, -3.0, 1.0]) == -3.0
    assert spur.worst([3.0, -1.0]) == 3.0
    assert spur.worst([-1.0, 3.0]) == 3.0


def test_worst_mismatch_over_the_window(tmp_path):
    write_bench_files(tmp_path, up=150e-6, down=150e-6)
    (tmp_path / "currents.txt").write_text(
        "vctrl_v up_a down_a\n0.3 150e-6 -147e-6\n0.6 150e-6 -150e-6\n0.9 150e-6 -153e-6\n")
    first = spur.evaluate(tmp_path)["mismatch_worst_pct"]
    (tmp_path / "currents.txt").write_text(
        "vctrl_v up_a down_a\n0.9 150e-6 -147e-6\n0.6 150e-6 -150e-6\n0.3 150e-6 -154e-6\n")
    second = spur.evaluate(tmp_path)["mismatch_worst_pct"]
    assert first == pytest.approx(2.020, abs=0.01)
    assert second == pytest.approx(-2.632, abs=0.01)


# BAD INPUT

def test_missing_files_fail(tmp_path):
    with pytest.raises(MeasureError):
        spur.evaluate(tmp_path)


def test_failed_deck_fails(tmp_path):
    write_bench_files(tmp_path)
    (tmp_path / "failed.txt").write_text("failed\n")
    with pytest.raises(MeasureError, match="failed measure"):
        spur.evaluate(tmp_path)


def test_sentinel_of_a_failed_meas_fails(tmp_path):
    write_bench_files(tmp_path)
    (tmp_path / "far.txt").write_text("up_edge_s far_edge_s\n21.0e-9 1e30\n")
    with pytest.raises(MeasureError, match="out of range"):
        spur.evaluate(tmp_path)


def test_garbled_table_fails(tmp_path):
    write_bench_files(tmp_path)
    (tmp_path / "charges.txt").write_text("skew_s charge_c\n-150e-12 banana\n")
    with pytest.raises(MeasureError, match="not a number"):
        spur.evaluate(tmp_path)


def test_no_sign_change_fails():
    rows = np.array([[-100e-12, 1e-15], [0, 2e-15]])
    with pytest.raises(MeasureError, match="sign"):
        spur.balance_skew(rows)


def test_short_record_fails():
    time = np.linspace(0, PERIOD, 100)
    with pytest.raises(MeasureError, match="shorter"):
        spur.tone_amplitude(time, np.zeros_like(time), 350e6, 3)


def test_zero_ripple_fails():
    with pytest.raises(MeasureError):
        spur.spur_dbc(575e6, 0.0)


def test_script_exits_non_zero_on_a_missing_folder(tmp_path, capsys):
    assert spur.main(["spur", str(tmp_path / "absent")]) == 1
    assert "spur:" in capsys.readouterr().err
