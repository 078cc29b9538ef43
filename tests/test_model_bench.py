import math

import numpy as np
import pytest

from benches import model as bench
from benches.loop.fit import vctrl_capacitance, vctrl_loads
from benches.loop.netlist import BenchError
from measure.wave import MeasureError
from model.loop import Detector

PERIOD = 1 / bench.F_REF
VDDL = 1.2


def write_wave(path, time, columns):
    data = np.column_stack([value for column in columns for value in (time, column)])
    np.savetxt(path, data)


def square(time, toggles, low=-1.0, high=1.0, ramp=1e-12):
    """A wave that starts low and toggles at each given time, with short linear ramps."""
    times, levels, level = [time[0]], [low], low
    for toggle in sorted(toggles):
        following = high if level == low else low
        times += [toggle, toggle + ramp]
        levels += [level, following]
        level = following
    return np.interp(time, times + [time[-1]], levels + [level])


# FILTER FIT

@pytest.mark.parametrize("r1", [10e3, 1e3])
def test_filter_fit_recovers_the_network(r1):
    values = np.array([r1, 20e-12, 0.45e-12, 5e3, 0.11e-12])
    freqs = np.logspace(4, math.log10(3e9), 110)
    z_in, z_out = bench.network(values, freqs)
    fitted, rms = bench.fit_filter(freqs, z_in, z_out)
    assert rms < 1e-3
    assert fitted / values == pytest.approx(1.0, rel=0.01)


# PUMP

def pump_waves(tmp_path, up_current, dn_current, reset, far_width, leakage=2e-9, full=True):
    lags = bench.pump_schedule(full)
    first = 2e-9
    step = 0.5e-12
    time = np.arange(0, first + len(lags) * PERIOD, step)
    up = np.zeros_like(time)
    dn = np.zeros_like(time)
    far = np.zeros_like(time)
    far_set = None
    for k, lag in enumerate(lags):
        if lag is None:
            continue
        ref_edge, fb_edge = first + k * PERIOD, first + k * PERIOD + lag
        end = max(ref_edge, fb_edge) + reset
        up[(time >= ref_edge) & (time < end)] = VDDL
        dn[(time >= fb_edge) & (time < end)] = VDDL
        if k >= bench.FAR_SCAN_START and full and far_set is None and end - ref_edge > far_width:
            far_set = ref_edge + far_width + 50e-12
    if far_set is not None:
        far[time >= far_set] = VDDL
    current = up_current * (up > 0) - dn_current * (dn > 0) + leakage
    write_wave(tmp_path / "pump.dat", time, [current, up, dn, far])
    return lags, first


def test_pump_currents_reset_leakage_and_far_width(tmp_path):
    lags, first = pump_waves(tmp_path, 120e-6, 126e-6, 90e-12, 240e-12)
    result = bench.read_pump(tmp_path, lags, first, VDDL, True)
    assert result["up"] == pytest.approx(120e-6, rel=0.01)
    assert result["dn"] == pytest.approx(126e-6, rel=0.01)
    assert result["reset"] == pytest.approx(90e-12, abs=2e-12)
    assert result["leakage"] == pytest.approx(2e-9, rel=0.05)
    assert result["dead_zone"] == 0.0
    # the scan steps the lead by 40 ps, so the width is known to 20 ps
    assert result["far_width"] == pytest.approx(240e-12, abs=21e-12)


def test_pump_with_swapped_currents(tmp_path):
    lags, first = pump_waves(tmp_path, 140e-6, 100e-6, 90e-12, 240e-12, full=False)
    result = bench.read_pump(tmp_path, lags, first, VDDL, False)
    assert result["up"] == pytest.approx(140e-6, rel=0.01)
    assert result["dn"] == pytest.approx(100e-6, rel=0.01)


def test_dead_pump_fails(tmp_path):
    lags, first = pump_waves(tmp_path, 0.0, 0.0, 90e-12, 240e-12, full=False)
    with pytest.raises(bench.BenchError):
        bench.read_pump(tmp_path, lags, first, VDDL, False)


def test_missing_pump_wave_fails(tmp_path):
    with pytest.raises(MeasureError):
        bench.read_pump(tmp_path, bench.pump_schedule(False), 2e-9, VDDL, False)


# CHARGE AGAINST PHASE ERROR

def test_detector_schedule_alternates_about_the_centre():
    assert bench.detector_schedule(0.4, (0.0, 1.0, 5.0)) == [0.4, 1.4, 0.4 - 1.0, 5.4, 0.4 - 5.0]


def logic_edges(time, edges, high=PERIOD / 4, rise=40e-12):
    """A logic level that rises at each edge (mid-rail at edge + rise / 2) and stays high for high."""
    level = np.zeros_like(time)
    for edge in edges:
        level += np.clip((time - edge) / rise, 0, 1) - np.clip((time - edge - high) / rise, 0, 1)
    return VDDL * level


def detector_wave(tmp_path, errors_deg, gain, offset_deg, reset=100e-12, pump=120e-6, fb_shift=0.0):
    """The pump current into the filter: one source for the skew, then both on for the reset, with
    the both-on interval carrying the extra charge of a detector of the given gain and offset. ref
    and fb at the pfd's inputs follow the schedule, fb moved by fb_shift as a converter's error would."""
    lags, first = bench.detector_lags(errors_deg), bench.DETECTOR_FIRST
    step = 0.5e-12
    time = np.arange(0, first + (len(lags) + 0.5) * PERIOD, step)
    current = np.zeros_like(time)
    ref_edges = bench.warm_times(first, PERIOD) + [first + k * PERIOD for k in range(len(lags))]
    fb_edges = bench.warm_times(first, PERIOD) + [first + k * PERIOD + lag + fb_shift for k, lag in enumerate(lags)]
    for k, lag in enumerate(lags):
        ref_edge = first + k * PERIOD
        early, late = sorted((ref_edge, ref_edge + lag))
        sign = 1.0 if lag > 0 else -1.0
        current[(time >= early) & (time < late)] = sign * pump
        wanted = gain * (lag - offset_deg / 360 * PERIOD)
        extra = (wanted - sign * pump * (late - early)) / reset
        current[(time >= late) & (time < late + reset)] = extra
    vctrl = 0.6 + 0.001 * np.sin(time / 20e-9)
    write_wave(tmp_path / "detector.dat", time,
               [current, vctrl, logic_edges(time, ref_edges), logic_edges(time, fb_edges)])
    return lags


@pytest.mark.parametrize("gain, offset", [(180e-6, 0.4), (90e-6, -0.7)])
def test_read_detector_gives_each_error_its_charge(tmp_path, gain, offset):
    errors = bench.detector_schedule(offset, bench.CURVE_DEG)
    lags = detector_wave(tmp_path, errors, gain, offset)
    phases, charges, swing = bench.read_detector(tmp_path, lags, errors, VDDL)
    assert phases == pytest.approx(sorted(errors), abs=0.01)
    expected = gain * (np.array(sorted(errors)) - offset) / 360 * PERIOD
    assert charges == pytest.approx(expected, rel=0.01, abs=0.1e-15)
    assert swing == pytest.approx(0.002, abs=0.0005)
    curve = Detector(phases, charges, 120e-6, 120e-6, PERIOD)
    assert curve.offset() == pytest.approx(offset, abs=0.03)
    assert curve.slope() == pytest.approx(gain, rel=0.02)


def test_missing_detector_wave_fails(tmp_path):
    errors = bench.detector_schedule(0.0, bench.LOCATE_DEG)
    lags = bench.detector_lags(errors)
    with pytest.raises(MeasureError):
        bench.read_detector(tmp_path, lags, errors, VDDL)


def test_read_detector_takes_the_phase_at_the_pfd(tmp_path):
    # fb reaches the pfd 3 ps later than the schedule in every cycle, and the phases move with it
    errors = bench.detector_schedule(0.0, bench.CURVE_DEG)
    lags = detector_wave(tmp_path, errors, 150e-6, 0.0, fb_shift=3e-12)
    phases, _, _ = bench.read_detector(tmp_path, lags, errors, VDDL)
    shift = 3e-12 * 360 / PERIOD
    assert phases == pytest.approx(np.array(sorted(errors)) + shift, abs=0.01)


def test_read_detector_rejects_a_lost_fb_edge(tmp_path):
    errors = bench.detector_schedule(0.0, bench.LOCATE_DEG)
    lags = detector_wave(tmp_path, errors, 150e-6, 0.0)
    data = np.loadtxt(tmp_path / "detector.dat")
    last = bench.DETECTOR_FIRST + (bench.WARM_CYCLES + bench.REPEATS - 1) * PERIOD
    lost = (data[:, 0] > last - PERIOD / 3) & (data[:, 0] < last + PERIOD / 2)
    data[lost, 7] = 0.0
    np.savetxt(tmp_path / "detector.dat", data, fmt="%.9e")
    with pytest.raises(bench.BenchError):
        bench.read_detector(tmp_path, lags, errors, VDDL)


def test_vctrl_load_lines():
    omega = 2 * math.pi * 1e6
    log = "parts\nload 0.30000 {:.6e} {:.6e}\nload 0.60000 {:.6e} {:.6e}\n".format(
        -omega * 280e-15, -omega * 40e-15, -omega * 250e-15, -omega * 45e-15)
    oscillator, monitor = vctrl_loads(log, [0.3, 0.6], omega)
    assert np.array(oscillator) * 1e15 == pytest.approx([280.0, 250.0])
    assert np.array(monitor) * 1e15 == pytest.approx([40.0, 45.0])
    with pytest.raises(BenchError, match="no vctrl load"):
        vctrl_loads(log, [0.3, 0.6, 0.9], omega)
    with pytest.raises(BenchError, match="cannot read"):
        vctrl_loads("load 0.30000 nan? x\n", [0.3], omega)


def test_c3_sums_the_filter_and_its_loads():
    assert vctrl_capacitance(110e-15, 280e-15, 40e-15) * 1e15 == pytest.approx(435.0, rel=1e-9)


# DIVIDER

def test_divider_delay_sums_the_stages(tmp_path):
    stage_delays = {"fb": 60e-12, "out4": 50e-12, "out3": 40e-12, "out2": 30e-12, "out1": 20e-12}
    time = np.arange(0, 11e-9, 0.5e-12)
    fb_edges = 3e-9 + PERIOD * np.arange(3)
    toggles = {"out4": np.sort(np.concatenate([fb_edges, fb_edges + PERIOD / 2])) - stage_delays["fb"]}
    for upper, lower in (("out4", "out3"), ("out3", "out2"), ("out2", "out1"), ("out1", "clock")):
        toggles[lower] = toggles[upper] - stage_delays[upper]
    fb = square(time, np.sort(np.concatenate([fb_edges, fb_edges + PERIOD / 2])), 0.0, VDDL)
    columns = [square(time, toggles[name]) for name in ("clock", "out1", "out2", "out3", "out4")] + [fb]
    write_wave(tmp_path / "divider.dat", time, columns)
    assert bench.read_divider(tmp_path, VDDL) == pytest.approx(sum(stage_delays.values()), abs=2e-12)


def test_divider_at_the_wrong_ratio_fails(tmp_path):
    time = np.arange(0, 15e-9, 0.5e-12)
    edges = 5.2e-9 + 1.5 * PERIOD * np.arange(3)
    toggles = np.sort(np.concatenate([edges, edges + 0.75 * PERIOD]))
    columns = [square(time, toggles - 10e-12) for _ in range(5)] + [square(time, toggles, 0.0, VDDL)]
    write_wave(tmp_path / "divider.dat", time, columns)
    with pytest.raises(bench.BenchError, match="N = 31"):
        bench.read_divider(tmp_path, VDDL)


# BIAS START

def test_bias_start_of_an_exponential(tmp_path):
    time = np.arange(0, 5e-6, 1e-9)
    tau = 300e-9
    rise = np.where(time > 10e-9, 1 - np.exp(-(time - 10e-9) / tau), 0.0)
    write_wave(tmp_path / "bias_start.dat", time, [0.4 + 0.7 * rise, rise, 0.6 * rise, rise, 0.5 * rise])
    assert bench.read_bias_start(tmp_path) == pytest.approx(tau * math.log(100), rel=0.02)


def test_bias_still_moving_fails(tmp_path):
    time = np.arange(0, 5e-6, 1e-9)
    ramp = time / 5e-6
    write_wave(tmp_path / "bias_start.dat", time, [ramp, ramp, ramp, ramp, ramp])
    with pytest.raises(bench.BenchError, match="still moving"):
        bench.read_bias_start(tmp_path)


# RECORDS

def test_record_must_be_complete_and_readable(tmp_path):
    path = tmp_path / "filter_record.txt"
    with pytest.raises(bench.BenchError, match="no record"):
        bench.read_record(path, {"vmid": 1})
    path.write_text("vmid 0.6\n")
    with pytest.raises(bench.BenchError, match="stopped early"):
        bench.read_record(path, {"vmid": 1})
    path.write_text("vmid 0.6 0.7\ndone\n")
    with pytest.raises(bench.BenchError, match="cannot read"):
        bench.read_record(path, {"vmid": 1})
    path.write_text("vmid 0.6\ndone\n")
    assert bench.read_record(path, {"vmid": 1}) == {"vmid": [(0.6,)]}


# THE LOOP BENCH'S MODEL

def loop_fit():
    voltages = [0.3, 0.45, 0.6, 0.75, 0.9]
    return dict(band=3, levels=voltages, frequencies=[10.85e9 + 850e6 * (v - 0.6) for v in voltages],
                timing=dict(chain_delay=120e-12, converter_delay=30e-12))


def loop_blocks(offset_deg=0.5):
    phases = [offset_deg + step for step in (-30, -10, -2, -1, 0, 1, 2, 10, 30)]
    charge = [180e-6 * (phase - offset_deg) / 360 * PERIOD for phase in phases]
    return dict(icp=120e-6, up_down_mismatch=0.0, leakage=0.0, pfd_reset=100e-12, dead_zone=0.0, far_width=200e-12,
                pump_curve={}, detector=dict(phase_deg=phases, charge=charge, vctrl=0.6, up=120e-6, dn=120e-6),
                r1=6.9e3, c1=20e-12, c2=0.2e-12, r3=8e3, c3=0.45e-12)


def test_loop_bench_model_takes_the_block_parameters():
    from benches.loop.compare import loop_params
    from sim.ngspice import corner_named
    params = loop_params(corner_named("tt"), loop_fit(), loop_blocks())
    assert params.detector_gain() == pytest.approx(180e-6, rel=1e-6)
    assert params.c3 == 0.45e-12 and params.r1 == 6.9e3
    assert params.divider_delay * 1e12 == pytest.approx(150.0)
    blocks = loop_blocks()
    del blocks["detector"]
    with pytest.raises(MeasureError, match="detector"):
        loop_params(corner_named("tt"), loop_fit(), blocks)


@pytest.mark.parametrize("step_deg", [10.0, -10.0])
def test_model_trajectory_around_a_step(step_deg):
    from benches.loop.compare import loop_params, model_settle
    from sim.ngspice import corner_named
    params = loop_params(corner_named("tt"), loop_fit(), loop_blocks(offset_deg=0.5))
    found = model_settle(params, 3, 850e6, 0.6, step_deg, before=600, after=400)
    times, errors = found["times"] - found["step_time"], found["errors"]
    assert times.size == errors.size == 1000
    assert np.all(times[:600] < 0) and np.all(times[600:] >= 0)
    assert np.mean(errors[500:600]) == pytest.approx(0.5, abs=0.02)
    assert errors[600] == pytest.approx(0.5 + step_deg, abs=0.3)
    assert np.mean(errors[-50:]) == pytest.approx(0.5, abs=0.02)


def test_ten_cycle_prediction_falls_from_its_start():
    from benches.loop.compare import loop_params, predicted_errors
    from sim.ngspice import corner_named
    params = loop_params(corner_named("tt"), loop_fit(), loop_blocks(offset_deg=0.0))
    vctrl = 0.6
    errors = predicted_errors(params, 3, 10.0, 10.85e9, 850e6, [vctrl, vctrl, vctrl])
    assert errors.size == 11
    assert errors[0] == pytest.approx(10.0, abs=0.5)
    assert 0 < errors[-1] < errors[0] - 2


def test_cycle_frequency_is_the_mean_over_the_period_in_lock():
    # With the detector's static offset the pump pulses every cycle, and the ripple on vctrl would
    # put a sample at the cycle's end about a ppm off the feedback rate.
    from benches.loop.compare import loop_params
    from model.loop import Loop, lock_voltage
    from sim.ngspice import corner_named
    params = loop_params(corner_named("tt"), loop_fit(), loop_blocks(offset_deg=1.5))
    loop = Loop(params, 3, lock_voltage(params, 3))
    cycles = [loop.step() for _ in range(2500)]
    target = params.ratio * params.f_ref
    assert abs(cycles[-1].frequency / target - 1) < 1e-8
    assert np.mean([cycle.frequency for cycle in cycles[-100:]]) == pytest.approx(target, rel=1e-9)


# BIAS FEED

BIAS = {"ibias_ps1": 51.3e-6, "ibias_ps2": 52.1e-6, "ibias_ps3": 53.7e-6, "ibias_ps4": 54.9e-6, "ibias_c2c": 47.2e-6,
        "ibias_cp": 43.9e-6}


def bias_decks():
    corner = bench.ngspice.corner_named("tt")
    return {"converter": bench.converter_deck(corner, BIAS)[0],
            "pump": bench.pump_deck(corner, BIAS, 0.6, True, 50e-12)[0],
            "detector": bench.detector_deck(corner, BIAS, [0.0, 1.0, -1.0], 0.6, 0.3e-12, 50e-12)[0],
            "divider": bench.divider_deck(corner, BIAS)}


@pytest.mark.parametrize("name, fed", [
    ("converter", ["ibias_cp", "ibias_c2c"]),
    ("pump", ["ibias_cp", "ibias_c2c"]),
    ("detector", ["ibias_cp", "ibias_c2c"]),
    ("divider", ["ibias_ps1", "ibias_ps2", "ibias_ps3", "ibias_ps4", "ibias_c2c"]),
])
def test_pump_detector_and_divider_decks_take_the_bias_block_currents(name, fed):
    lines = [line.split() for line in bias_decks()[name].splitlines() if line.strip()]
    sources = {fields[2]: float(fields[3]) for fields in lines if fields[0][0].lower() == "i"
               and fields[2].startswith("ibias")}
    assert sorted(sources) == sorted(fed)
    for net, current in sources.items():
        assert current * 1e6 == pytest.approx(BIAS[net] * 1e6, abs=1e-3)
