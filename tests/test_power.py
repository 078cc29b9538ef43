import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.power import cycle_window, supply_power, window_mean
from measure.wave import MeasureError

ROOT = Path(__file__).resolve().parents[1]


def clock(time, period):
    return np.sin(2 * np.pi * time / period - 0.5)


def test_whole_cycles_remove_the_ripple():
    period = 1 / 350e6
    time = np.linspace(0, 10.3 * period, 50001)
    current = -(2e-3 + 1.5e-3 * np.sin(2 * np.pi * time / period + 1.0))
    start, end = cycle_window(time, clock(time, period), 0.0, 4)
    assert end - start == pytest.approx(4 * period, rel=1e-4)
    assert supply_power(time, 1.5, current, start, end) == pytest.approx(3e-3, rel=1e-4)


def test_part_cycle_would_be_wrong():
    period = 1e-9
    time = np.linspace(0, 10e-9, 10001)
    current = -(1e-3 + 1e-3 * np.sin(2 * np.pi * time / period))
    assert supply_power(time, 1.2, current, 0.0, 0.25e-9) != pytest.approx(1.2e-3, rel=0.1)


def test_sign_and_voltage_waveform():
    time = np.linspace(0, 1e-6, 1001)
    voltage = np.full_like(time, 1.2)
    drawn = supply_power(time, voltage, np.full_like(time, -1e-3), 0.0, 1e-6)
    returned = supply_power(time, voltage, np.full_like(time, 1e-3), 0.0, 1e-6)
    assert drawn == pytest.approx(1.2e-3)
    assert returned == pytest.approx(-1.2e-3)


def test_window_mean_of_a_ramp():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert window_mean(time, time, 0.5, 2.5) == pytest.approx(1.5)


def test_too_few_edges_and_bad_inputs_fail():
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(MeasureError):
        cycle_window(time, clock(time, 1e-9), 0.0, 3)
    with pytest.raises(MeasureError):
        cycle_window(time, clock(time, 1e-10), 0.0, 0)
    with pytest.raises(MeasureError):
        window_mean(time, np.ones(50), 0.0, 1e-9)
    with pytest.raises(MeasureError):
        window_mean(time, np.ones_like(time), 0.0, 2e-9)
    with pytest.raises(MeasureError):
        window_mean(time[::-1], np.ones_like(time), 0.0, 1e-9)
    with pytest.raises(MeasureError):
        window_mean(time, np.full_like(time, np.inf), 0.0, 1e-9)


def test_bench_script_fails_on_missing_and_garbled_files(tmp_path):
    script = ROOT / "benches" / "power.py"
    env = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.5", "SIGNOFF_VDDL": "1.2", "PATH": "/usr/bin:/bin"}
    missing = subprocess.run([sys.executable, str(script)], env=env, capture_output=True, text=True)
    assert missing.returncode != 0
    assert "power.dat" in missing.stderr
    (tmp_path / "power.dat").write_text("0 1\n1 2 3 4\n")
    garbled = subprocess.run([sys.executable, str(script)], env=env, capture_output=True, text=True)
    assert garbled.returncode != 0
    assert "analog_mw" not in garbled.stdout


def test_bench_script_known_answer(tmp_path):
    from benches.power import figures

    period = 1 / 350e6
    time = np.linspace(0, 8.3 * period, 40001)
    reference = np.where((time / period) % 1 < 0.5, 1.2, 0.0)
    idd = -(12e-3 + 4e-3 * np.sin(2 * np.pi * time / period))
    iddl = -(1e-3 + 1e-3 * np.cos(2 * np.pi * time / period))
    tank = 0.25 * np.sin(2 * np.pi * 10.85e9 * time)
    table = np.column_stack([array for column in (reference, idd, iddl, 1.5 + tank, 1.5 - tank)
                             for array in (time, column)])
    np.savetxt(tmp_path / "power.dat", table)
    result = figures(tmp_path, 1.5, 1.2)
    assert result["vdd_mw"] == pytest.approx(18.0, rel=1e-3)
    assert result["vddl_mw"] == pytest.approx(1.2, rel=1e-3)
    assert result["analog_mw"] == pytest.approx(19.2, rel=1e-3)
    assert "total_mw" not in result
    assert result["oscillator_ghz"] == pytest.approx(10.85, rel=1e-3)
    assert result["tank_peak_diff_v"] == pytest.approx(0.5, rel=1e-2)
