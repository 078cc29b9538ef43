import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.vcmon import switching_levels, window_figures
from measure.wave import MeasureError

ROOT = Path(__file__).resolve().parents[1]
VDDL = 1.2


def ramp(low=0.15, high=1.05, steps=4001):
    time = np.linspace(0.0, 40e-6, steps)
    half = time[-1] / 2
    vctrl = np.where(time < half, low + (high - low) * time / half, high - (high - low) * (time - half) / half)
    return time, vctrl


def flags(time, vctrl, low_up, low_down, high_up, high_down):
    """vc_lo and vc_hi that switch at the given vctrl levels on the way up and down."""
    climbing = np.gradient(vctrl, time) > 0
    low_level = np.where(climbing, low_up, low_down)
    high_level = np.where(climbing, high_up, high_down)
    vc_lo = np.where(vctrl < low_level, VDDL, 0.0)
    vc_hi = np.where(vctrl > high_level, VDDL, 0.0)
    return vc_lo, vc_hi


def figures(low_up, low_down, high_up, high_down):
    time, vctrl = ramp()
    vc_lo, vc_hi = flags(time, vctrl, low_up, low_down, high_up, high_down)
    return window_figures(time, vctrl, vc_lo, vc_hi, np.full(time.size, VDDL))


# KNOWN LEVELS

def test_levels_read_back():
    result = figures(0.29, 0.32, 0.905, 0.88)
    assert result["low_rising_v"] == pytest.approx(0.29, abs=1e-3)
    assert result["low_falling_v"] == pytest.approx(0.32, abs=1e-3)
    assert result["high_rising_v"] == pytest.approx(0.905, abs=1e-3)
    assert result["high_falling_v"] == pytest.approx(0.88, abs=1e-3)


def test_worst_on_the_way_down():
    result = figures(0.29, 0.318, 0.905, 0.876)
    assert result["low_error_mv"] == pytest.approx(18.0, abs=0.5)
    assert result["high_error_mv"] == pytest.approx(24.0, abs=0.5)


def test_worst_on_the_way_up():
    result = figures(0.318, 0.29, 0.876, 0.905)
    assert result["low_error_mv"] == pytest.approx(18.0, abs=0.5)
    assert result["high_error_mv"] == pytest.approx(24.0, abs=0.5)


def test_high_threshold_follows_vddl():
    time, vctrl = ramp(high=1.1)
    vc_lo, vc_hi = flags(time, vctrl, 0.3, 0.3, 0.96, 0.96)
    vc_lo, vc_hi = vc_lo * 1.26 / VDDL, vc_hi * 1.26 / VDDL
    result = window_figures(time, vctrl, vc_lo, vc_hi, np.full(time.size, 1.26))
    assert result["high_error_mv"] == pytest.approx(0.0, abs=0.5)
    assert result["low_error_mv"] == pytest.approx(0.0, abs=0.5)


# WRONG SENSE OR SHAPE

def test_swapped_outputs_fail():
    time, vctrl = ramp()
    vc_lo, vc_hi = flags(time, vctrl, 0.3, 0.3, 0.9, 0.9)
    with pytest.raises(MeasureError, match="vctrl"):
        window_figures(time, vctrl, vc_hi, vc_lo, np.full(time.size, VDDL))


def test_inverted_flag_fails():
    time, vctrl = ramp()
    vc_lo, _ = flags(time, vctrl, 0.3, 0.3, 0.9, 0.9)
    with pytest.raises(MeasureError, match="climbs|drops"):
        switching_levels(time, vctrl, VDDL - vc_lo, VDDL, "vc_lo", rises_with_vctrl=False)


def test_chatter_fails():
    time, vctrl = ramp()
    vc_lo, _ = flags(time, vctrl, 0.3, 0.3, 0.9, 0.9)
    vc_lo[100:105] = 0.0
    with pytest.raises(MeasureError, match="exactly one"):
        switching_levels(time, vctrl, vc_lo, VDDL, "vc_lo", rises_with_vctrl=False)


def test_stuck_flag_fails():
    time, vctrl = ramp()
    _, vc_hi = flags(time, vctrl, 0.3, 0.3, 0.9, 0.9)
    with pytest.raises(MeasureError, match="never switches"):
        window_figures(time, vctrl, np.full(time.size, 0.02), vc_hi, np.full(time.size, VDDL))


# SCRIPT

def run_script(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "vcmon.py"), str(folder)],
                          capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})


def write_ramp(folder, low=0.31, high=0.885):
    time, vctrl = ramp()
    vc_lo, vc_hi = flags(time, vctrl, low, low, high, high)
    columns = [vctrl, vc_lo, vc_hi, np.full(time.size, VDDL), np.full(time.size, 30e-6),
               np.full(time.size, 50e-6)]
    np.savetxt(folder / "vcmon_ramp.dat", np.column_stack([c for column in columns for c in (time, column)]))


def test_script_prints_figures(tmp_path):
    write_ramp(tmp_path)
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["low_error_mv"]) == pytest.approx(10.0, abs=0.5)
    assert float(printed["high_error_mv"]) == pytest.approx(15.0, abs=0.5)
    assert float(printed["power_uw"]) == pytest.approx(96.0, abs=0.1)


def test_script_fails_on_missing_and_garbled_file(tmp_path):
    missing = run_script(tmp_path)
    assert missing.returncode != 0
    assert "no such waveform file" in missing.stderr

    (tmp_path / "vcmon_ramp.dat").write_text("0 0.2 0 1.2\nnot numbers\n")
    garbled = run_script(tmp_path)
    assert garbled.returncode != 0
    assert "vcmon:" in garbled.stderr
    assert "error_mv" not in garbled.stdout
