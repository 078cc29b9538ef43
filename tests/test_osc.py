import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.osc import (
    amplitude, amplitude_least, band_overlaps, base_collector_peak, base_current_least, bessel_ratio,
    collector_emitter_peak, conduction_half_angle, coupling_ratio, drive_from_half_angle, gain_spread,
    settled, squegging_bound, tank_capacitance_per_side, tank_frequency, thermal_voltage, trim_search)
from measure.wave import MeasureError

ROOT = Path(__file__).resolve().parents[1]


def core_wave(freq=10.5e9, swing=0.25, coupling=0.6, vdd=1.5, vbias=1.1, tail=0.35,
              skew=0.0, base_drop=0.0, cycles=12, steps=200):
    """Ideal core waveforms: collectors about vdd, bases about vbias less base_drop, driven by the other collector."""
    time = np.linspace(0, cycles / freq, cycles * steps + 1)
    phase = 2 * math.pi * freq * time
    tp = vdd + swing * np.sin(phase)
    tn = vdd - (swing + skew) * np.sin(phase)
    return {
        "time": time,
        "tp": tp,
        "tn": tn,
        "base_p": vbias - base_drop + coupling * (tn - vdd),
        "base_n": vbias - base_drop + coupling * (tp - vdd),
        "tail": np.full_like(time, tail),
        "vbias": np.full_like(time, vbias),
    }


# FREQUENCY AND LEVELS

def test_tank_frequency_known():
    wave = core_wave(freq=10.7e9)
    assert tank_frequency(wave, 0.0) == pytest.approx(10.7e9, rel=1e-4)


def test_tank_frequency_needs_edges():
    wave = core_wave(cycles=2)
    with pytest.raises(MeasureError):
        tank_frequency(wave, 1.5 / 10.5e9)


def test_base_collector_peak_known():
    # peak V_BC = (vbias - vdd) + A (1 + k) = -0.4 + 0.25 * 1.6
    wave = core_wave(swing=0.25, coupling=0.6, vbias=1.1)
    assert base_collector_peak(wave, 0.0) == pytest.approx(0.0, abs=1e-4)
    wave = core_wave(swing=0.2, coupling=0.6, vbias=1.1)
    assert base_collector_peak(wave, 0.0) == pytest.approx(-0.08, abs=1e-4)


def test_base_collector_peak_takes_worse_side_in_both_orders():
    wider_n = core_wave(skew=0.05)
    peak_n = base_collector_peak(wider_n, 0.0)
    swapped = dict(wider_n, tp=wider_n["tn"], tn=wider_n["tp"], base_p=wider_n["base_n"],
                   base_n=wider_n["base_p"])
    assert base_collector_peak(swapped, 0.0) == pytest.approx(peak_n, abs=1e-9)
    assert peak_n == pytest.approx(-0.4 + 0.3 + 0.6 * 0.25, abs=1e-3)


def test_collector_emitter_peak_known():
    wave = core_wave(swing=0.25, tail=0.35)
    assert collector_emitter_peak(wave, 0.0) == pytest.approx(1.75 - 0.35, abs=1e-4)


def test_amplitude_and_coupling_known():
    wave = core_wave(swing=0.3, coupling=0.5)
    assert amplitude(wave, 0.0) == pytest.approx(0.3, rel=1e-3)
    assert coupling_ratio(wave, 0.0) == pytest.approx(0.5, rel=1e-3)


def test_amplitude_least_takes_narrower_side_in_both_orders():
    wave = core_wave(swing=0.2, skew=0.05)
    assert amplitude_least(wave, 0.0) == pytest.approx(0.2, rel=1e-3)
    assert amplitude(wave, 0.0) == pytest.approx(0.25, rel=1e-3)
    swapped = dict(wave, tp=wave["tn"], tn=wave["tp"])
    assert amplitude_least(swapped, 0.0) == pytest.approx(0.2, rel=1e-3)


def test_base_current_known_and_sign():
    # 10 mV across 2 kOhm is 5 uA into each base; a base above vbias means the current reverses
    assert base_current_least(core_wave(base_drop=0.01), 0.0, 2000.0, 50e-15) == pytest.approx(5e-6, rel=1e-3)
    assert base_current_least(core_wave(base_drop=-0.01), 0.0, 2000.0, 50e-15) == pytest.approx(-5e-6, rel=1e-3)


def test_base_current_counts_the_coupling_capacitor():
    # The last three whole cycles run from 8/f to 11/f. base_p moves at 10 mV/ns, so the resistor
    # carries (20 mV -+ slope t) / R at their middle and 50 fF carries -+0.5 uA.
    freq, slope, coupling = 10.5e9, 1e7, 50e-15
    middle = 9.5 / freq
    wave = core_wave(freq=freq, base_drop=0.02, cycles=12, steps=400)
    rising = dict(wave, base_p=wave["base_p"] + slope * wave["time"])
    expected = (0.02 - slope * middle) / 2000.0 - coupling * slope
    assert base_current_least(rising, 0.0, 2000.0, coupling) == pytest.approx(expected, rel=2e-3)
    falling = dict(wave, base_p=wave["base_p"] - slope * wave["time"])
    expected = (0.02 + slope * middle) / 2000.0 + coupling * slope
    assert base_current_least(falling, 0.0, 2000.0, coupling) == pytest.approx(min(expected, 1e-5), rel=2e-3)


def test_base_current_takes_worse_side_in_both_orders():
    wave = core_wave(base_drop=0.01)
    wave["base_n"] = wave["base_n"] + 0.004
    assert base_current_least(wave, 0.0, 2000.0, 50e-15) == pytest.approx(3e-6, rel=1e-3)
    swapped = dict(wave, base_p=wave["base_n"], base_n=wave["base_p"])
    assert base_current_least(swapped, 0.0, 2000.0, 50e-15) == pytest.approx(3e-6, rel=1e-3)


def test_base_current_rejects_bad_input():
    with pytest.raises(MeasureError):
        base_current_least(core_wave(), 0.0, 0.0, 50e-15)
    with pytest.raises(MeasureError):
        base_current_least(core_wave(), 0.0, 2000.0, 0.0)
    with pytest.raises(MeasureError):
        base_current_least(core_wave(cycles=2), 0.0, 2000.0, 50e-15)
    broken = core_wave()
    del broken["vbias"]
    with pytest.raises(MeasureError):
        base_current_least(broken, 0.0, 2000.0, 50e-15)


def test_settled_rejects_short_or_missing():
    wave = core_wave()
    with pytest.raises(MeasureError):
        settled(wave, wave["time"][-1])
    broken = dict(wave)
    del broken["tail"]
    with pytest.raises(MeasureError):
        settled(broken, 0.0)


# SQUEGGING BOUND

def test_bessel_ratio_known():
    assert bessel_ratio(2.0) == pytest.approx(1.590637 / 2.279585, rel=1e-6)
    assert bessel_ratio(0.01) == pytest.approx(0.005, rel=1e-3)
    with pytest.raises(MeasureError):
        bessel_ratio(0.0)


def test_squegging_bound_known():
    # x = 10: I1/I0 = 0.948700, so the bound is 2 C / (k (1 - 0.18974))
    bound = squegging_bound(600e-15, 0.6, 10.0)
    assert bound * 1e12 == pytest.approx(2 * 600e-15 / (0.6 * (1 - 2 * 0.9486998 / 10)) * 1e12, rel=1e-4)
    assert bound * 1e12 == pytest.approx(2.468, rel=1e-3)


def test_squegging_bound_rejects_bad_input():
    with pytest.raises(MeasureError):
        squegging_bound(-1e-15, 0.6, 10.0)
    with pytest.raises(MeasureError):
        squegging_bound(600e-15, 1.5, 10.0)


def test_drive_from_half_angle_known():
    # a decade below the peak at 60 degrees: x (1 - cos 60) = ln 10
    assert drive_from_half_angle(math.pi / 3) == pytest.approx(2 * math.log(10), rel=1e-9)
    with pytest.raises(MeasureError):
        drive_from_half_angle(0.0)


def test_conduction_half_angle_of_exponential_drive():
    temp = 27.0
    drive = 8.0
    wave = core_wave()
    vt = thermal_voltage(temp)
    phase = 2 * math.pi * 10.5e9 * wave["time"]
    wave["tail"] = np.zeros_like(phase)
    wave["base_p"] = 0.8 + drive * vt * np.cos(phase)
    wave["base_n"] = 0.8 - drive * vt * np.cos(phase)
    expected = math.acos(1 - math.log(10) / drive)
    assert conduction_half_angle(wave, 0.0, temp) == pytest.approx(expected, rel=0.01)
    assert drive_from_half_angle(expected) == pytest.approx(drive, rel=1e-9)


def test_tank_capacitance_known():
    # one side of a 700 pH differential coil at 10.7 GHz
    assert tank_capacitance_per_side(10.7e9, 700e-12) * 1e15 == pytest.approx(632.1, rel=1e-3)
    with pytest.raises(MeasureError):
        tank_capacitance_per_side(0.0, 700e-12)


def test_thermal_voltage_rejects_unphysical():
    assert thermal_voltage(27.0) == pytest.approx(0.025865, rel=1e-3)
    with pytest.raises(MeasureError):
        thermal_voltage(-300.0)


# BANDS AND GAIN

def test_band_overlaps_known_and_order():
    first = (10.0e9, 10.4e9)
    second = (10.3e9, 10.6e9)
    assert band_overlaps([first, second]) == pytest.approx([100 * 0.1 / 0.3])
    assert band_overlaps([second, first]) == pytest.approx([100 * 0.1 / 0.3])


def test_band_overlaps_gap_is_negative():
    assert band_overlaps([(10.0e9, 10.2e9), (10.3e9, 10.5e9)])[0] == pytest.approx(-50.0)


def test_band_overlaps_follow_codes_not_frequency():
    # codes 1 and 2 swapped in frequency leave a gap between adjacent codes
    ranges = [(10.0e9, 10.3e9), (10.4e9, 10.7e9), (10.2e9, 10.5e9), (10.6e9, 10.9e9)]
    overlaps = band_overlaps(ranges)
    assert min(overlaps) < 0
    with pytest.raises(MeasureError):
        band_overlaps([ranges[0]])


def test_band_without_width_fails():
    with pytest.raises(MeasureError):
        band_overlaps([(10.0e9, 10.0e9), (10.0e9, 10.2e9)])


def test_gain_spread_known_in_both_orders():
    low, high = gain_spread([0.3, 0.6, 0.9], [10.0e9, 10.12e9, 10.36e9])
    assert (low, high) == pytest.approx((0.12 / 0.18, 0.24 / 0.18))
    low, high = gain_spread([0.3, 0.6, 0.9], [10.0e9, 10.24e9, 10.36e9])
    assert (low, high) == pytest.approx((0.12 / 0.18, 0.24 / 0.18))
    with pytest.raises(MeasureError):
        gain_spread([0.3, 0.9], [10.0e9, 10.3e9])


# TRIM SEARCH

def test_trim_search_known_codes():
    assert trim_search([0, 0, 0, 0, 0]) == 31
    assert trim_search([1, 1, 1, 1, 1]) == 0
    assert trim_search([0, 1, 0, 1, 1]) == 20
    assert trim_search([1, 0, 1, 1, 0]) == 9
    assert trim_search([0.4, 0.6, 0.4, 0.6, 0.6]) == 20


def test_trim_search_rejects_bad_levels():
    with pytest.raises(MeasureError):
        trim_search([0, 0, 1.4, 0, 0])
    with pytest.raises(MeasureError):
        trim_search([0, 0, float("nan"), 0, 0])
    with pytest.raises(MeasureError):
        trim_search([0, 0, 0, 0])
    with pytest.raises(MeasureError):
        trim_search([0, 0, -1, 0, 0])


# BENCH SCRIPT

SETUP = "setup 0.3 0.6 0.9 7e-10 2e-12 1.2 2000 5e-14"


def run_script(folder, temp="27"):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "osc.py"), str(folder), temp],
                          capture_output=True, text=True)


def test_script_without_record_fails(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "no record" in result.stderr


def test_script_with_garbled_record_fails(tmp_path):
    (tmp_path / "osc_record.txt").write_text(f"{SETUP}\npoints many\n")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_script_with_short_setup_line_fails(tmp_path):
    write_bench_run(tmp_path)
    record = (tmp_path / "osc_record.txt").read_text().replace(SETUP, "setup 0.3 0.6 0.9 7e-10 2e-12 1.2 2000")
    (tmp_path / "osc_record.txt").write_text(record)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_script_without_top_current_fails(tmp_path):
    write_bench_run(tmp_path)
    record = (tmp_path / "osc_record.txt").read_text().replace("top 0.00283 0.27", "top -1 0.27")
    (tmp_path / "osc_record.txt").write_text(record)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "top code" in result.stderr


def test_script_with_stopped_deck_fails(tmp_path):
    (tmp_path / "osc_record.txt").write_text(f"{SETUP}\npoints 1000\n")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "stopped early" in result.stderr


def test_script_without_temperature_fails(tmp_path):
    result = run_script(tmp_path, temp="warm")
    assert result.returncode != 0



def write_wave(path, wave):
    columns = []
    for name in ("tp", "tn", "base_p", "base_n", "tail", "vbias"):
        columns += [wave["time"], wave[name]]
    np.savetxt(path, np.column_stack(columns))


def write_bench_run(folder, codes=(20,) * 8, band_step=0.17e9, skip=None, swings=(0.2,) * 8,
                    base_drops=(0.01,) * 8):
    lines = ["start", SETUP, "points 1000", "Transient analysis time = 2.5", "top 0.00283 0.27"]
    levels = {20: [0, 1.2, 0, 1.2, 1.2], 9: [1.2, 0, 1.2, 1.2, 0]}
    for band, code in enumerate(codes):
        trial = 0
        for step, level in enumerate(levels[code]):
            lines.append(f"step {band} {trial + (16 >> step)} {level}")
            if level < 0.6:
                trial += 16 >> step
        lines.append(f"code {band} {code}")
        low = 11.0e9 - band_step * band
        for name, freq in (("low", low), (f"t{code}_mid", low + 0.2e9), ("high", low + 0.45e9)):
            if name != skip:
                wave = core_wave(freq=freq, swing=swings[band], base_drop=base_drops[band], cycles=24, steps=100)
                write_wave(folder / f"osc_b{band}_{name}.dat", wave)
    lines.append("done")
    (folder / "osc_record.txt").write_text("\n".join(lines) + "\n")


def figures_of(result):
    assert result.returncode == 0, result.stderr
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in result.stdout.splitlines()}


def test_script_known_bench_run(tmp_path):
    write_bench_run(tmp_path)
    figures = figures_of(run_script(tmp_path))
    assert figures["f_low_ghz"] == pytest.approx(11.0 - 7 * 0.17, abs=2e-3)
    assert figures["f_high_ghz"] == pytest.approx(11.45, abs=2e-3)
    assert figures["overlap_min_pct"] == pytest.approx(100 * 0.28 / 0.45, abs=0.5)
    assert figures["bc_margin_mv"] == pytest.approx(90.0, abs=1.0)
    assert figures["peak_vce_v"] == pytest.approx(1.5 + 0.2 - 0.35, abs=2e-3)
    assert figures["amp_min_mv"] == pytest.approx(200.0, abs=1.0)
    assert figures["base_current_min_ua"] == pytest.approx(5.0, abs=0.05)
    assert figures["coil_current_code31_ma"] == pytest.approx(2.83, abs=1e-3)
    assert figures["tail_code31_v"] == pytest.approx(0.27, abs=1e-3)
    assert figures["vbias_v"] == pytest.approx(1.1, abs=1e-4)
    assert figures["us_per_point"] == pytest.approx(2500, abs=1)
    assert figures["band3_trim_code"] == 20
    ctank = tank_capacitance_per_side(11.2e9, 7e-10)
    drive = drive_from_half_angle(math.acos(1 - math.log(10) * thermal_voltage(27.0) / 0.12))
    expected = squegging_bound(ctank, 0.6, drive) / 2e-12
    assert figures["squegging_margin"] == pytest.approx(expected, rel=0.03)
    assert figures["squegging_margin"] == pytest.approx(1.56, rel=0.05)


def test_script_lock_points_known(tmp_path):
    # band 1 spans 10.83 to 11.28 GHz: 10.85 GHz lies 0.02 of the 0.2 GHz from low to mid
    write_bench_run(tmp_path)
    figures = figures_of(run_script(tmp_path))
    assert figures["lock_n31_band1_vctrl_v"] == pytest.approx(0.3 + 0.3 * 0.02 / 0.2, abs=1e-3)
    assert "lock_n31_band0_vctrl_v" not in figures
    # 10.50 GHz is held by bands 3, 4 and 5, the last between its mid and high points
    assert figures["lock_n30_band3_vctrl_v"] == pytest.approx(0.3 + 0.3 * 0.01 / 0.2, abs=1e-3)
    assert figures["lock_n30_band4_vctrl_v"] == pytest.approx(0.3 + 0.3 * 0.18 / 0.2, abs=1e-3)
    assert figures["lock_n30_band5_vctrl_v"] == pytest.approx(0.6 + 0.3 * 0.15 / 0.25, abs=1e-3)
    assert "lock_n30_band6_vctrl_v" not in figures


@pytest.mark.parametrize("worst", [0, 7])
def test_script_takes_the_worst_band_first_or_last(tmp_path, worst):
    swings = [0.2 - 0.005 * abs(band - 3) for band in range(8)]
    swings[worst] = 0.16
    swings[3] = 0.23
    drops = [0.01 + 0.001 * band for band in range(8)]
    drops[worst] = -0.004
    write_bench_run(tmp_path, swings=swings, base_drops=drops)
    figures = figures_of(run_script(tmp_path))
    assert figures["amp_min_mv"] == pytest.approx(160.0, abs=1.0)
    assert figures[f"band{worst}_amp_min_mv"] == pytest.approx(160.0, abs=1.0)
    assert figures["base_current_min_ua"] == pytest.approx(-2.0, abs=0.05)
    # the widest swing sets the base-collector margin and the peak VCE, with band 3's base 13 mV low
    assert figures["bc_margin_mv"] == pytest.approx(1000 * (0.4 + 0.013 - 1.6 * 0.23), abs=1.0)
    assert figures["peak_vce_v"] == pytest.approx(1.5 + 0.23 - 0.35, abs=2e-3)
    assert figures["amplitude_max_v"] == pytest.approx(0.23, abs=1e-3)


def test_script_catches_a_band_gap(tmp_path):
    write_bench_run(tmp_path, band_step=0.6e9)
    assert figures_of(run_script(tmp_path))["overlap_min_pct"] < 0


def test_script_rejects_a_code_the_search_would_not_pick(tmp_path):
    write_bench_run(tmp_path)
    record = (tmp_path / "osc_record.txt").read_text().replace("code 2 20", "code 2 21")
    (tmp_path / "osc_record.txt").write_text(record)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "search gives 20" in result.stderr


def test_script_with_missing_waveform_fails(tmp_path):
    write_bench_run(tmp_path, skip="high")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "no such waveform" in result.stderr


def test_script_with_garbled_waveform_fails(tmp_path):
    write_bench_run(tmp_path)
    path = tmp_path / "osc_b5_low.dat"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace(lines[40].split()[3], "nan", 1)
    path.write_text("\n".join(lines) + "\n")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "non-finite" in result.stderr
