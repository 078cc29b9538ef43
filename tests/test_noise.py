import math

import numpy as np
import pytest

from measure.wave import MeasureError, crossings
from model import block_noise, isf, noise
from model.loop import LoopParams, open_loop
from sim import ngspice

def params(**changes):
    values = dict(
        f_ref=350e6, ratio=31, icp=120e-6, up_down_mismatch=0.0, leakage=0.0, pfd_reset=100e-12,
        dead_zone=0.0, far_width=250e-12, r1=10e3, c1=14e-12, c2=0.3e-12, r3=5e3, c3=0.5e-12,
        divider_delay=300e-12, window=(0.3, 0.9), vmid=0.6,
        bands={3: {"vctrl": [0.3, 0.6, 0.9], "freq": [10.60e9, 10.80e9, 11.00e9]},
               4: {"vctrl": [0.3, 0.6, 0.9], "freq": [10.47e9, 10.67e9, 10.87e9]}},
        amplitude={3: {"trim": 20, "slope": -0.05}, 4: {"trim": 18, "slope": 0.0}},
        bias_start=1e-6, hold_resistance=2e3)
    values.update(changes)
    return LoopParams(**values)


# TANK KNOWN ANSWER

def tank_deck(capacitance, resistance, inductance, conductance, cubic, kicks, step, stop):
    return "\n".join([
        "parallel tank held up by a noiseless negative resistance",
        "C1 node 0 {:.6e}".format(capacitance),
        "L1 node 0 {:.6e}".format(inductance),
        "R1 node 0 {:.6e}".format(resistance),
        f"Bneg node 0 I = -{conductance:.6e} * V(node) + {cubic:.6e} * V(node) * V(node) * V(node)",
        "Istart 0 node pulse(0 3m 0 10p 10p 30p 1)",
        kicks,
        ".control",
        "set num_threads=1",
        f"tran {step:.6e} {stop:.6e} 0 {step:.6e}",
        "wrdata tank.dat v(node)",
        ".endc",
        ".end",
    ])


@pytest.fixture(scope="module")
def tank(tmp_path_factory):
    capacitance, resistance, frequency, amplitude = 1e-12, 1e3, 1e9, 0.5
    inductance = 1 / ((2 * math.pi * frequency) ** 2 * capacitance)
    conductance = 2 / resistance
    cubic = 4 * (conductance - 1 / resistance) / (3 * amplitude ** 2)
    charge = 0.02 * capacitance * amplitude
    folder = tmp_path_factory.mktemp("tank")

    # The cubic term lowers the frequency a little, so the kicks are timed on a first free run.
    step = 1 / (isf.FREQUENCY_STEPS_PER_CYCLE * frequency)
    deck = tank_deck(capacitance, resistance, inductance, conductance, cubic, "", step, 60 / frequency)
    _, data = ngspice.run(deck, folder=folder / "free", name="tank", outputs=["tank.dat"])
    edges = crossings(data["tank.dat"][:, 0], data["tank.dat"][:, 1])
    period = 1 / isf.trap_corrected(1 / np.median(np.diff(edges[-20:])), isf.FREQUENCY_STEPS_PER_CYCLE)

    step = period / isf.STEPS_PER_CYCLE
    times = isf.kick_times(period)
    stop = times[-1] + (isf.KICK_SPACING + 1) * period
    kicks = isf.kick_source(times, charge, step).replace("Ikick tn tp", "Ikick 0 node")
    deck = tank_deck(capacitance, resistance, inductance, conductance, cubic, kicks, step, stop)
    _, data = ngspice.run(deck, folder=folder / "kicked", name="tank", outputs=["tank.dat"])
    time, voltage = data["tank.dat"][:, 0], data["tank.dat"][:, 1]
    settled = time > times[0] - 2 * period
    measured = isf.phase_shifts(time, voltage, times, charge)
    return dict(measured=measured, capacitance=capacitance, resistance=resistance,
                amplitude=0.5 * (voltage[settled].max() - voltage[settled].min()))


def test_tank_sensitivity_is_cosine_over_qmax(tank):
    coefficients = isf.fourier_fit(tank["measured"]["theta"], tank["measured"]["sensitivity"])
    qmax = tank["capacitance"] * tank["amplitude"]
    assert coefficients[1] * qmax == pytest.approx(1.0, abs=0.08)
    assert abs(coefficients[2] * qmax) < 0.08
    assert abs(coefficients[0] * qmax) < 0.05


def test_tank_phase_noise_matches_the_resistor_formula(tank):
    coefficients = isf.fourier_fit(tank["measured"]["theta"], tank["measured"]["sensitivity"])
    grid = 2 * np.pi * np.arange(isf.PHASES) / isf.PHASES
    sensitivity = isf.fourier_eval(coefficients, grid)
    f = np.array([1e5, 1e6])
    resistor = np.full(grid.size, 4 * isf.BOLTZMANN * 300.15 / tank["resistance"])
    ssb = noise.white_density(f, sensitivity, resistor) / 2
    expected = isf.BOLTZMANN * 300.15 / (tank["resistance"] * tank["capacitance"] ** 2 * tank["amplitude"] ** 2
                                         * (2 * np.pi * f) ** 2)
    assert ssb / expected == pytest.approx(1.0, rel=0.15)


def test_white_density_rejects_mismatched_points():
    with pytest.raises(noise.NoiseError):
        noise.white_density(np.array([1e6]), np.ones(4), np.ones(3))


def test_upconversion_of_a_cosine_sensitivity_cancels_and_of_a_pulse_does_not():
    theta = 2 * np.pi * np.arange(12) / 12
    f = np.array([1e5])
    steady = np.ones((12, 1))
    assert noise.upconverted_density(f, np.cos(theta), steady)[0] == pytest.approx(0, abs=1e-30)
    pulse = np.where(np.arange(12) == 0, 12.0, 0.0)[:, None]
    effective = np.mean(np.cos(theta) * np.sqrt(pulse[:, 0]))
    expected = effective ** 2 / (2 * np.pi * 1e5) ** 2
    assert noise.upconverted_density(f, np.cos(theta), pulse)[0] / expected == pytest.approx(1.0)


# INTEGRATION

def test_flat_ssb_gives_the_textbook_jitter():
    f = noise.offset_grid()
    ssb = 10 ** (-120 / 10)
    carrier = 10.85e9
    expected = math.sqrt(2 * ssb * (noise.BAND_HIGH - noise.BAND_LOW)) / (2 * math.pi * carrier)
    assert noise.rms_jitter(f, np.full_like(f, 2 * ssb), carrier) * 1e15 == pytest.approx(expected * 1e15, rel=1e-3)


def test_flat_minus_100_dbc_gives_2251_fs_at_10_ghz():
    f = noise.offset_grid()
    density = np.full_like(f, 2 * 10 ** (-100 / 10))
    assert noise.rms_jitter(f, density, 10e9) * 1e15 == pytest.approx(2250.8, rel=1e-3)


def test_one_over_f_squared_integrates_exactly():
    f = noise.offset_grid()
    density = 1e-2 / f ** 2
    assert noise.integrate(f, density) == pytest.approx(1e-2 * (1 / noise.BAND_LOW - 1 / noise.BAND_HIGH),
                                                        rel=1e-3)


def test_divide_by_two_keeps_the_time_jitter():
    f = noise.offset_grid()
    density = 1e-12 / f
    full = noise.rms_jitter(f, density, 10.85e9)
    halved = noise.rms_jitter(f, density / 4, 10.85e9 / 2)
    assert halved * 1e15 == pytest.approx(full * 1e15, rel=1e-9)
    assert noise.rms_jitter(f, density / 2, 10.85e9 / 2) * 1e15 == pytest.approx(full * math.sqrt(2) * 1e15, rel=1e-9)


def test_integration_rejects_bad_input():
    f = noise.offset_grid(points=10)
    with pytest.raises(noise.NoiseError):
        noise.integrate(f, np.full(9, 1.0))
    with pytest.raises(noise.NoiseError):
        noise.integrate(f, np.full(10, np.nan))
    with pytest.raises(noise.NoiseError):
        noise.integrate(f[::-1], np.ones(10))


# LOOP SHAPING

def test_first_order_loop_low_passes_the_reference():
    corner = 1e6
    f = noise.offset_grid()
    gain = corner / (1j * f)
    low_pass, high_pass = noise.shaping(gain)
    assert low_pass == pytest.approx(1 / (1 + (f / corner) ** 2), rel=1e-9)
    assert high_pass == pytest.approx((f / corner) ** 2 / (1 + (f / corner) ** 2), rel=1e-9)

    flat = 1e-14
    integral = noise.integrate(f, flat * low_pass)
    exact = flat * corner * (math.atan(noise.BAND_HIGH / corner) - math.atan(noise.BAND_LOW / corner))
    assert integral == pytest.approx(exact, rel=2e-3)


def test_reference_is_multiplied_by_n_squared_in_band():
    f = np.array([1e4])
    density = noise.reference_density(f, 31)
    assert noise.ssb_dbc(density)[0] == pytest.approx(-145 + 20 * math.log10(31), abs=1e-9)
    low_pass, _ = noise.shaping(open_loop(params(), 700e6, f))
    assert low_pass[0] == pytest.approx(1.0, abs=1e-3)


def test_pump_noise_refers_through_icp_and_duty():
    density = noise.pump_density(np.array([1e-22]), 120e-6, 0.035, 31)
    assert density[0] == pytest.approx((2 * math.pi / 120e-6) ** 2 * 0.035 * 1e-22 * 31 ** 2, rel=1e-6, abs=0)
    doubled = noise.pump_density(np.array([1e-22]), 240e-6, 0.035, 31)
    assert doubled[0] / density[0] == pytest.approx(0.25)


def test_filter_noise_at_low_frequency_is_r1_over_the_capacitor_divider():
    p = params()
    f = np.array([1.0])
    voltage = noise.filter_voltage_density(p, f, 27.0)
    share = p.c1 / (p.c1 + p.c2 + p.c3)
    assert voltage["r1"][0] == pytest.approx(4 * isf.BOLTZMANN * 300.15 * p.r1 * share ** 2, rel=1e-3, abs=0)
    divider = (p.c1 + p.c2) / (p.c1 + p.c2 + p.c3)
    assert voltage["r3"][0] == pytest.approx(4 * isf.BOLTZMANN * 300.15 * p.r3 * divider ** 2, rel=1e-3, abs=0)


def test_edge_jitter_density_of_a_known_sigma():
    f = noise.offset_grid()
    sigma, rate, carrier = 1e-12, 350e6, 10.85e9
    density = noise.edge_jitter_density(f, sigma, rate, carrier)
    expected = sigma * math.sqrt(2 * (noise.BAND_HIGH - noise.BAND_LOW) / rate)
    assert noise.rms_jitter(f, density, carrier) * 1e15 == pytest.approx(expected * 1e15, rel=1e-3)


def test_pushing_density():
    density = noise.pushing_density(np.array([1e5, 1e6]), 1e8, np.array([1e-18, 1e-18]))
    assert density == pytest.approx([1e16 * 1e-18 / 1e10, 1e16 * 1e-18 / 1e12], rel=1e-6, abs=0)


# CHOICES

def test_worst_ratio_in_both_orders():
    assert noise.worst_ratio({30: 0.9, 31: 0.7}) == 30
    assert noise.worst_ratio({30: 0.7, 31: 0.9}) == 31


def test_worst_ratio_rejects_a_missing_figure():
    with pytest.raises(noise.NoiseError):
        noise.worst_ratio({30: 0.7, 31: float("nan")})
    with pytest.raises(noise.NoiseError):
        noise.worst_ratio({})


def test_lock_point_takes_the_band_nearest_mid_window_in_both_orders():
    point = noise.lock_point(params(), 31, 27.0)
    assert point.band == 3
    assert point.vctrl == pytest.approx(0.675, abs=0.01)
    assert point.kvco == pytest.approx(200e6 / 0.3, rel=0.01)
    swapped = params(bands={3: {"vctrl": [0.3, 0.6, 0.9], "freq": [10.47e9, 10.67e9, 10.87e9]},
                            4: {"vctrl": [0.3, 0.6, 0.9], "freq": [10.60e9, 10.80e9, 11.00e9]}},
                     amplitude={3: {"trim": 18, "slope": 0.0}, 4: {"trim": 20, "slope": -0.05}})
    assert noise.lock_point(swapped, 31, 27.0).band == 4
    assert noise.lock_point(params(), 30, 27.0).band == 4


def test_lock_point_trim_follows_temperature():
    assert noise.lock_point(params(), 31, 27.0).trim == 19
    assert noise.lock_point(params(), 31, 107.0).trim == 15
    assert noise.lock_point(params(), 31, -40.0).trim == 23


def test_lock_point_fails_without_a_band_or_an_amplitude_entry():
    far = params(bands={3: {"vctrl": [0.3, 0.6, 0.9], "freq": [11.5e9, 11.6e9, 11.7e9]}},
                 amplitude={3: {"trim": 20, "slope": 0.0}})
    with pytest.raises(noise.NoiseError):
        noise.lock_point(far, 31, 27.0)
    with pytest.raises(noise.NoiseError):
        noise.lock_point(params(amplitude={4: {"trim": 20, "slope": 0.0}}), 31, 27.0)


# MEASUREMENT INPUTS

def synthetic_crossings(shifts, period=100e-12, cycles=None):
    cycles = cycles or isf.WARM_UP_CYCLES + len(shifts) * isf.KICK_SPACING + 20
    times = isf.kick_times(period, len(shifts))
    time = np.linspace(0, cycles * period, cycles * 200 + 1)
    phase = 2 * np.pi * time / period
    for when, shift in zip(times, shifts):
        phase = phase + shift * (time > when)
    return time, np.sin(phase), times


def test_phase_shifts_recover_known_steps_with_sign():
    shifts = np.array([0.004, -0.002, 0.003, -0.005] * 5)
    time, signal, times = synthetic_crossings(shifts)
    measured = isf.phase_shifts(time, signal, times, 2e-15)
    assert measured["sensitivity"] * 2e-15 == pytest.approx(shifts, abs=2e-4)
    assert measured["theta"] == pytest.approx(2 * np.pi * (np.arange(20) + 0.5) / 20, abs=0.05)


def test_phase_shifts_fail_when_the_kicks_bunch_in_phase():
    period = 100e-12
    shifts = np.full(20, 0.003)
    time, signal, times = synthetic_crossings(shifts, period)
    bunched = isf.WARM_UP_CYCLES * period + np.arange(20) * isf.KICK_SPACING * period + 0.3 * period
    with pytest.raises(MeasureError):
        isf.phase_shifts(time, signal, bunched, 2e-15)


def test_trap_correction_raises_the_frequency_by_the_known_lag():
    assert isf.trap_corrected(1e10, 50) == pytest.approx(1e10 * (1 + (2 * math.pi / 50) ** 2 / 12))


def test_phase_shifts_fail_without_kicks_or_crossings():
    time, signal, times = synthetic_crossings(np.zeros(20))
    with pytest.raises(MeasureError):
        isf.phase_shifts(time, signal, np.array([]), 2e-15)
    with pytest.raises(MeasureError):
        isf.phase_shifts(time, np.zeros_like(signal), times, 2e-15)
    with pytest.raises(MeasureError):
        isf.phase_shifts(time[: time.size // 2], signal[: time.size // 2], times, 2e-15)


def test_fourier_fit_needs_enough_samples():
    with pytest.raises(MeasureError):
        isf.fourier_fit(np.arange(5.0), np.ones(5))


def test_read_raw_fails_on_missing_and_garbled_files(tmp_path):
    with pytest.raises(MeasureError):
        isf.read_raw(tmp_path / "none.raw")
    garbled = tmp_path / "garbled.raw"
    garbled.write_text("Title: x\nNo. Variables: 2\nNo. Points: 2\nVariables:\n\t0\tfrequency\tfrequency\n"
                       "\t1\tonoise_spectrum\tvoltage\nValues:\n 0\t1e4\n\t1e-9\n 1\t1e5\n")
    with pytest.raises(MeasureError):
        isf.read_raw(garbled)


def test_device_spectra_skip_generators_and_check_the_total():
    vectors = {
        "frequency": np.array([1e4]),
        "onoise_spectrum": np.array([5.0]),
        "onoise_q.xosc.xqcore_p.qnpn13g2": np.array([3.0]),
        "onoise_q.xosc.xqcore_p.qnpn13g2_ic": np.array([2.9]),
        "onoise_r.xosc.xqcore_p.rsub": np.array([0.0]),
        "onoise_r.xcoil.rhalf_a": np.array([4.0]),
        "onoise_r.xcoil.rhalf_a_thermal": np.array([4.0]),
    }
    spectra = isf.device_spectra(vectors)
    assert set(spectra) == {"xosc.xqcore_p.qnpn13g2", "xosc.xqcore_p.rsub", "xcoil.rhalf_a"}
    assert spectra["xosc.xqcore_p.qnpn13g2"] == pytest.approx([9.0])
    assert spectra["xcoil.rhalf_a"] == pytest.approx([16.0])
    groups = isf.grouped(vectors)
    assert groups["core pair"] == pytest.approx([9.0]) and groups["coil loss"] == pytest.approx([16.0])
    vectors["onoise_spectrum"] = np.array([10.0])
    with pytest.raises(MeasureError):
        isf.device_spectra(vectors)


def test_edge_jitter_is_noise_over_slope():
    assert block_noise.edge_jitter(1e-6, [1e9, 1e9, 2e9]) * 1e15 == pytest.approx(1000.0)
    with pytest.raises(MeasureError):
        block_noise.edge_jitter(1e-6, [])
    with pytest.raises(MeasureError):
        block_noise.edge_jitter(1e-6, [1e9, -1e9])


def test_crossing_slopes_of_a_sine_on_both_edges():
    frequency, amplitude = 1e9, 0.3
    time = np.linspace(0, 10e-9, 20001)
    slopes = block_noise.crossing_slopes(time, amplitude * np.sin(2 * np.pi * frequency * time), 0.0, 1e-9)
    assert slopes.size >= 18
    assert slopes == pytest.approx(2 * np.pi * frequency * amplitude, rel=1e-3)


def test_pump_code_from_current():
    assert [block_noise.pump_code(current) for current in (90e-6, 120e-6, 150e-6, 180e-6)] == [0, 1, 2, 3]
    with pytest.raises(MeasureError):
        block_noise.pump_code(300e-6)


# OSCILLATOR COMPOSITION

def composed(**changes):
    theta = 2 * np.pi * np.arange(12) / 12
    grid = np.logspace(4, 8, 17)
    flat = np.ones_like(grid)
    measured = {
        "isf": {"coefficients": np.array([0.0, 2e12, 0.0]), "grid": theta},
        "frozen": {"frequency": grid, "carrier": [{"core pair": np.array([1e-22, 1e-22])}] * 12,
                   "low_devices": [{}] * 12},
        "slow": {"frequency": grid,
                 "tail": {"tail DAC": 4e-20 * flat, "bias block": 9e-20 * flat},
                 "vbias": {"bias block": 1e-16 * flat},
                 "tap0": {"varactor bias": 1e-16 * flat, "bias block": 3e-16 * flat},
                 "tap1": {"varactor bias": 3e-16 * flat, "bias block": 1e-16 * flat}},
        "push": {"tail": 1e11, "vbias": 1e8},
    }
    for key, value in changes.items():
        measured[key] = value
    return measured


def test_oscillator_and_bias_densities_add_their_routes():
    f = np.array([1e5, 1e6])
    kvco = 7e8
    oscillator, bias, parts = noise.oscillator_densities(f, composed(), kvco)
    white = 0.5 * (2e12) ** 2 * 1e-22 / (2 * np.pi * f) ** 2
    assert oscillator == pytest.approx(white + (1e22 * 4e-20 + kvco ** 2 * 2e-16) / f ** 2, rel=1e-6, abs=0)
    assert bias == pytest.approx((1e22 * 9e-20 + 1e16 * 1e-16 + kvco ** 2 * 2e-16) / f ** 2, rel=1e-6, abs=0)
    assert parts["bias at the tail"] == pytest.approx(1e22 * 9e-20 / f ** 2, rel=1e-6, abs=0)
    assert parts["core pair"] == pytest.approx(white, rel=1e-6, abs=0)


def test_oscillator_densities_fail_on_a_missing_route():
    f = np.array([1e5])
    slow = composed()["slow"]
    without_vbias = {**slow, "vbias": {}}
    with pytest.raises(noise.NoiseError):
        noise.oscillator_densities(f, composed(slow=without_vbias), 7e8)
    without_taps = {key: value for key, value in slow.items() if not key.startswith("tap")}
    with pytest.raises(noise.NoiseError):
        noise.oscillator_densities(f, composed(slow=without_taps), 7e8)


def test_converter_jitter_refers_the_output_noise_back_through_its_gain():
    frequency = np.array([1e4, 1e9, 1e11])
    output = np.full(3, 1e-8)
    vectors = {"frequency": frequency, "onoise_spectrum": output,
               "inoise_spectrum": np.array([1e-6, 1e-10, 1e-9]),
               "onoise_n.xconvert.xminput_p.nsg13_lv_nmos": output}
    expected = math.sqrt(1e-16 * (1e11 - 1e4)) / 100 / 2e9
    assert block_noise.converter_jitter(vectors, [2e9, 2e9]) * 1e15 == pytest.approx(expected * 1e15, rel=1e-9)
    vectors["inoise_spectrum"] = np.full(3, np.inf)
    with pytest.raises(MeasureError):
        block_noise.converter_jitter(vectors, [2e9])


def test_settled_lock_follows_the_frequency_offset_both_ways():
    p = params()
    fitted = noise.lock_point(p, 31, 27.0)
    slow = noise.settle_lock(p, fitted, fitted.frequency - 100e6)
    assert slow.vctrl == pytest.approx(fitted.vctrl + 0.15, abs=0.01)
    assert slow.shift == pytest.approx(0.15, abs=0.01)
    fast = noise.settle_lock(p, fitted, fitted.frequency + 100e6)
    assert fast.vctrl == pytest.approx(fitted.vctrl - 0.15, abs=0.01)


def test_settled_lock_stays_inside_the_window():
    p = params()
    fitted = noise.lock_point(p, 31, 27.0)
    assert noise.settle_lock(p, fitted, fitted.frequency - 2e9).vctrl == pytest.approx(0.9)
    assert noise.settle_lock(p, fitted, fitted.frequency + 2e9).vctrl == pytest.approx(0.3)


# LO SPECTRA

def test_lo_spectra_shape_each_source_where_it_enters_the_loop():
    p = params()
    point = noise.lock_point(p, 31, 27.0)
    grid = np.logspace(4, 8, 17)
    measured = composed(pump=(grid, np.full(17, 1e-22)), feedback=(100e-15, None), lo=(50e-15, None))
    f = np.array([1e4, 1e8])
    _, spectra, _ = noise.lo_spectra(p, point, measured, 27.0, f)

    # Free-running densities at the oscillator
    oscillator, bias, _ = noise.oscillator_densities(f, measured, point.kvco)
    filter_noise = noise.filter_voltage_density(p, f, 27.0)
    gain = p.detector_gain(point.vctrl)
    duty = p.pfd_reset * p.f_ref
    free = {
        "reference": noise.reference_density(f, 31),
        "pfd_pump": noise.pump_density(np.full(2, 1e-22), gain, duty, 31),
        "feedback_divider": noise.edge_jitter_density(f, 100e-15, p.f_ref, point.frequency),
        "filter": noise.control_density(f, filter_noise["r1"] + filter_noise["r3"], point.kvco),
        "oscillator": oscillator,
        "bias": bias,
    }

    # At 10 kHz, well inside the 4 MHz loop, the detector's inputs pass and the oscillator's
    # noise is suppressed. At 100 MHz the reverse holds.
    for name in ("reference", "pfd_pump", "feedback_divider"):
        inside, outside = spectra[name] / free[name]
        assert inside == pytest.approx(1.0, rel=0.01), name
        assert outside < 1e-3, name
    for name in ("filter", "oscillator", "bias"):
        inside, outside = spectra[name] / free[name]
        assert inside < 1e-6, name
        assert outside == pytest.approx(1.0, rel=0.01), name
    after_loop = noise.edge_jitter_density(f, 50e-15, point.frequency / 2, point.frequency)
    assert spectra["quad_divider"] / after_loop == pytest.approx(1.0, rel=1e-9)


def test_pump_noise_deck_takes_the_bias_block():
    text = block_noise.pump_deck(ngspice.corner_named("tt"), 1, 0.6).replace("\n+", " ")
    lines = [line.split() for line in text.splitlines() if line.strip()]
    bias = [fields for fields in lines if fields[0].lower() == "xbias"]
    assert len(bias) == 1 and bias[0][-1] == "bias" and bias[0][12] == "ibias"
    assert [fields for fields in lines if fields[0][0].lower() == "i"] == []
    pump = [fields for fields in lines if fields[0].lower() == "xcp"]
    assert pump[0][6] == "ibias"
