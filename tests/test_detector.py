import math

import numpy as np
import pytest

from measure import detector
from measure.wave import MeasureError

PERIOD = 1 / 350e6
SUPPLY = 1.2
FIRST = 0.8e-9
EDGE = 50e-12


def square(time, delay, high=SUPPLY, width=PERIOD / 2, edge=EDGE):
    phase = np.mod(time - delay + edge / 2, PERIOD)
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((width + edge - phase) / edge, 0, 1)
    return high * np.minimum(rising, falling)


def pulse(time, start, width, high=SUPPLY, edge=EDGE):
    """One trapezoid pulse whose crossings of high/2 lie at start and start + width."""
    rising = np.clip((time - start) / edge + 0.5, 0, 1)
    falling = np.clip((start + width - time) / edge + 0.5, 0, 1)
    return high * np.minimum(rising, falling)


# SYNTHETIC HELD RUN
# Known answers: up 121 uA, down 119 uA, 120 ps both on at zero phase, dn 18 ps shorter than up
# from cycle 2 on, leakage 2 nA and far set by up pulses longer than 290 ps.

RESET = 120e-12
DN_EXTRA = -18e-12
BALANCE = DN_EXTRA - 2e-6 * RESET / 119e-6
GAIN_SKEWS = [-130, -105, -80, -60, -40, -25, -15, -5, 0, 5, 15, 25, 40, 60, 80, 105, 130]
FAR_SKEWS = [25, 50, 75, 100, 125, 150, 175, 200, 225]
SKEWS = [value * 1e-12 for value in [0] * detector.WARM_CYCLES + [-700, 700] + GAIN_SKEWS + FAR_SKEWS]
WARM = detector.WARM_CYCLES
THRESHOLD = 290e-12


def held_wave(cycles, up_current=121e-6, down_current=119e-6, leakage=2e-9, reset=RESET):
    """cycles counts the schedule after the warm-up cycles, which come first at zero skew."""
    cycles += WARM
    time = np.arange(0, FIRST + cycles * PERIOD, 4e-12)
    ref = np.zeros_like(time)
    fb = np.zeros_like(time)
    up = np.zeros_like(time)
    dn = np.zeros_like(time)
    far = np.zeros_like(time)
    clr = np.zeros_like(time)
    for cycle in range(cycles):
        ref_edge = FIRST + cycle * PERIOD
        ref += pulse(time, ref_edge, PERIOD / 2)
        if cycle < len(SKEWS):
            skew = SKEWS[cycle]
            fb += pulse(time, ref_edge + skew, PERIOD / 2)
            late = max(ref_edge, ref_edge + skew)
            up_width = late + reset - ref_edge
            dn_width = late + reset - (ref_edge + skew)
            dn_width += DN_EXTRA if cycle >= WARM + 2 or cycle < WARM else 0.0
        else:
            up_width, dn_width = time[-1] - ref_edge + 1e-9, 0.0
        up += pulse(time, ref_edge, up_width)
        if dn_width > 0:
            dn += pulse(time, ref_edge + (SKEWS[cycle] if cycle < len(SKEWS) else 0), dn_width)
        if cycle >= WARM + 18:
            clr += pulse(time, ref_edge + 1.4e-9, 1.0e-9)
        if cycle >= WARM + 19 and up_width > THRESHOLD:
            set_at = ref_edge + THRESHOLD + 100e-12
            clear_at = ref_edge + 1.4e-9
            far += pulse(time, set_at, clear_at + 60e-12 - set_at)
            if cycle >= WARM + 28:
                far += pulse(time, clear_at + 1.1e-9, 5e-9)
    pump = np.where(time == 0, leakage, (up_current * up - down_current * dn) / SUPPLY)
    return dict(time=time, ref=ref, fb=fb, up=up, upb=SUPPLY - up, dn=dn, dnb=SUPPLY - dn,
                far=far, clr=clr, pump=pump)


def write_held(folder, index, wave):
    columns = []
    for name in detector.HELD_COLUMNS:
        columns += [wave["time"], wave[name]]
    np.savetxt(folder / f"held{index}.dat", np.column_stack(columns))


def lock_pump(time, charge):
    """A current pulse of the given charge 0.5 ns after each reference edge of the lock run."""
    width = 300e-12
    phase = np.mod(time - FIRST - 0.5e-9, PERIOD)
    return np.where(phase < width, charge / width * (1 - np.cos(2 * math.pi * phase / width)), 0.0)


def write_bench_files(folder, ripple=1e-3, static=-35e-12, up=121e-6, down=119e-6, lows=(None, None),
                      lock_charge=0.0, advance="3.8e-10"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "advance.txt").write_text(advance + "\n")
    write_held(folder, 0, held_wave(29, up, down))
    write_held(folder, 1, held_wave(2, *(lows[0] or (up, down * 1.01))))
    write_held(folder, 2, held_wave(2, *(lows[1] or (up, down * 0.995))))
    (folder / "held.txt").write_text("run vctrl_v\n0 0.6\n1 0.3\n2 0.9\n")

    time = np.arange(0, 12 * PERIOD, PERIOD / 400)
    vctrl = 0.6 + 2e-4 * time / time[-1] + ripple * np.sin(2 * math.pi * 350e6 * time + 0.3)
    ref = square(time, FIRST)
    fb = square(time, FIRST + static)
    up_drive = square(time, FIRST, width=110e-12)
    dn_drive = square(time, FIRST + static, width=145e-12)
    columns = []
    for vector in (vctrl, ref, fb, lock_pump(time, lock_charge), up_drive, dn_drive):
        columns += [time, vector]
    np.savetxt(folder / "ripple.dat", np.column_stack(columns))

    # band 1 at 10.8 and 10.8575 GHz over 0.55 and 0.65 V, 575 MHz/V, locks at 0.637 V
    (folder / "search.txt").write_text("band_code frequency_hz\n3 10.45e9\n2 10.65e9\n1 10.86e9\n")
    (folder / "tune.txt").write_text("band_code low_v high_v window_low_v window_high_v\n1 0.55 0.65 0.3 0.9\n")
    tank_time = np.arange(0, 1.8e-9, 1.6e-12)
    for name, tone in (("oscillator_low.dat", 10.8e9), ("oscillator_high.dat", 10.8575e9)):
        swing = 0.3 * np.sin(2 * math.pi * tone * tank_time)
        np.savetxt(folder / name, np.column_stack([tank_time, 1.5 + swing, tank_time, 1.5 - swing]))


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("bench")
    write_bench_files(folder)
    return folder


@pytest.fixture(scope="module")
def figures(bench):
    return detector.evaluate(bench)


# KNOWN ANSWERS

def test_lock_cycles_keep_the_sign_of_the_skew_and_the_charge():
    time = np.linspace(0, 6 * PERIOD, 12001)
    ref = square(time, FIRST)
    for skew, charge in ((40e-12, 2e-15), (-25e-12, -3e-15)):
        rows = detector.lock_cycles(time, ref, square(time, FIRST + skew), lock_pump(time, charge), 0.6)
        assert rows.shape == (3, 2)
        assert rows[:, 0] == pytest.approx(skew, abs=1e-12)
        assert rows[:, 1] * 1e15 == pytest.approx(charge * 1e15, rel=0.02)


def test_static_offset_takes_the_residual_charge_off_the_skew():
    # 1.2 fC left over at -30 ps with a slope of 120 uA is 10 ps past the zero of the charge
    rows = np.array([[-30e-12, 1.2e-15], [-30e-12, 1.2e-15]])
    assert detector.static_offset(rows, 120e-6) == pytest.approx(-40e-12, abs=1e-15)
    assert detector.static_offset(rows * [1, -1], 120e-6) == pytest.approx(-20e-12, abs=1e-15)
    assert detector.static_offset(rows, 240e-6) == pytest.approx(-35e-12, abs=1e-15)


def test_mismatch_sign_follows_up_minus_down():
    assert detector.mismatch_pct(151e-6, 149e-6) == pytest.approx(1.3333, rel=1e-3)
    assert detector.mismatch_pct(149e-6, 151e-6) == pytest.approx(-1.3333, rel=1e-3)


def test_balance_from_the_sign_change():
    skews = np.array([-150e-12, -100e-12, -50e-12, 0, 50e-12])
    rows = np.column_stack([skews, 150e-6 * (skews + 35e-12)])
    assert detector.balance_skew(rows) == pytest.approx(-35e-12, abs=1e-15)
    assert detector.balance_skew(rows[::-1]) == pytest.approx(-35e-12, abs=1e-15)


SPAN = 10 / 360 * PERIOD


def test_detector_gain_is_one_for_a_charge_of_icp_times_skew_and_zero_in_a_dead_zone():
    skews = np.array(GAIN_SKEWS) * 1e-12
    assert detector.detector_gain(np.column_stack([skews, 120e-6 * skews]), 120e-6, 0.0) == pytest.approx(1.0)
    assert detector.detector_gain(np.column_stack([skews, 240e-6 * skews]), 120e-6, 0.0) == pytest.approx(2.0)
    assert detector.detector_gain(np.column_stack([skews, -120e-6 * skews]), 120e-6, 0.0) == pytest.approx(-1.0)
    flat = np.column_stack([skews, np.full(skews.size, 1e-15)])
    assert detector.detector_gain(flat, 120e-6, 0.0) == pytest.approx(0.0, abs=1e-9)


def test_detector_gain_spans_ten_degrees_around_the_centre_and_no_more():
    # slope 1 within 10 degrees of -20 ps and 3 beyond, so only the span's own slope may show
    skews = np.linspace(-200e-12, 200e-12, 81)
    centre = -20e-12
    inside = np.clip(skews, centre - SPAN, centre + SPAN)
    charge = 120e-6 * (inside + 3 * (skews - inside))
    rows = np.column_stack([skews, charge])
    assert detector.detector_gain(rows, 120e-6, centre) == pytest.approx(1.0, abs=0.01)
    assert detector.detector_gain(rows[::-1], 120e-6, centre) == pytest.approx(1.0, abs=0.01)
    assert detector.detector_gain(rows, 120e-6, centre + 60e-12) > 1.5


def test_detector_gain_weighs_the_span_evenly():
    # slope 2 over the inner 2 degrees and 1 elsewhere. On an even grid over 10 degrees either way
    # that is 1 + 3 (0.2) / 2 - 0.2 ** 3 / 2 = 1.296, while a fit through the cycles alone leans
    # toward the dense cycles near zero
    inner = 2 / 360 * PERIOD
    skews = np.concatenate([np.linspace(-100e-12, -20e-12, 5), [-inner], np.linspace(-8e-12, 8e-12, 17),
                            [inner], np.linspace(20e-12, 100e-12, 5)])
    charge = 120e-6 * (skews + np.clip(skews, -inner, inner))
    assert detector.detector_gain(np.column_stack([skews, charge]), 120e-6, 0.0) == pytest.approx(1.296, abs=0.01)
    assert np.polyfit(skews, charge, 1)[0] / 120e-6 > 1.2


def test_detector_gain_that_does_not_span_fails():
    skews = np.array([-60e-12, 0.0, 60e-12])
    with pytest.raises(MeasureError, match="do not span"):
        detector.detector_gain(np.column_stack([skews, 120e-6 * skews]), 120e-6, 0.0)
    skews = np.array(GAIN_SKEWS) * 1e-12
    with pytest.raises(MeasureError, match="do not span"):
        detector.detector_gain(np.column_stack([skews, 120e-6 * skews]), 120e-6, 60e-12)


def test_detector_gain_with_repeated_skews_fails():
    rows = np.array([[-100e-12, 0.0], [-100e-12, 1e-15], [100e-12, 2e-15]])
    with pytest.raises(MeasureError, match="differ"):
        detector.detector_gain(rows, 120e-6, 0.0)


def test_far_threshold_lies_between_the_last_clear_and_the_first_set():
    widths = np.array([150, 200, 250, 300, 350]) * 1e-12
    flagged = [False, False, False, True, True]
    threshold, step = detector.far_threshold(widths, flagged)
    assert threshold * 1e12 == pytest.approx(275.0)
    assert step * 1e12 == pytest.approx(50.0)
    threshold, _ = detector.far_threshold(widths[::-1], flagged[::-1])
    assert threshold * 1e12 == pytest.approx(275.0)


def test_whole_bench_folder(figures):
    assert "spur_dbc" not in figures
    assert figures["static_phase_ps"] == pytest.approx(-35, abs=0.5)
    assert figures["lock_skew_ps"] == pytest.approx(-35, abs=0.5)
    assert figures["lock_charge_fc"] == pytest.approx(0.0, abs=1e-3)
    assert figures["fb_delay_ps"] == pytest.approx(380, abs=0.01)
    assert figures["static_phase_deg"] == pytest.approx(-35e-12 * 350e6 * 360, abs=0.07)
    assert figures["up_pulse_ps"] == pytest.approx(110, abs=2)
    assert figures["dn_pulse_ps"] == pytest.approx(145, abs=2)
    assert figures["icp_up_ua"] == pytest.approx(121, abs=0.1)
    assert figures["icp_down_ua"] == pytest.approx(119, abs=0.1)
    assert figures["mismatch_mid_pct"] == pytest.approx(1.6667, rel=1e-3)
    assert figures["leakage_worst_na"] == pytest.approx(2.0, rel=1e-3)
    assert figures["kvco_mhz_per_v"] == pytest.approx(575, rel=0.01)
    assert figures["vco_low_ghz"] == pytest.approx(10.8, abs=0.001)
    assert figures["lock_band"] == 1
    assert figures["lock_vctrl_v"] == pytest.approx(0.55 + 50e6 / 575e6, abs=0.002)


def test_reset_widths_at_zero_phase(figures):
    for name in ("up", "upb"):
        assert figures[f"{name}_reset_ps"] == pytest.approx(120, abs=2)
    for name in ("dn", "dnb"):
        assert figures[f"{name}_reset_ps"] == pytest.approx(102, abs=2)
    assert figures["pfd_reset_ps"] == pytest.approx(120, abs=2)


def test_balance_and_gain_of_the_synthetic_run(figures):
    assert figures["balance_skew_ps"] == pytest.approx(BALANCE * 1e12, abs=1.0)
    assert figures["detector_gain"] == pytest.approx(1.0, abs=0.02)
    assert figures["detector_gain_near"] == pytest.approx(1.0, abs=0.02)


def test_static_phase_follows_the_charge_left_at_the_lock_skew(tmp_path):
    # 1.2 fC more up charge a cycle at -35 ps puts the zero of the charge 10 ps earlier
    write_bench_files(tmp_path, lock_charge=1.2e-15)
    figures = detector.evaluate(tmp_path)
    assert figures["lock_charge_fc"] == pytest.approx(1.2, rel=0.02)
    assert figures["static_phase_ps"] == pytest.approx(-45, abs=0.5)
    write_bench_files(tmp_path, lock_charge=-1.2e-15)
    assert detector.evaluate(tmp_path)["static_phase_ps"] == pytest.approx(-25, abs=0.5)


def test_far_threshold_of_the_synthetic_run(figures):
    # up is on for 120 ps plus the skew, so 270 ps leaves far low and 295 ps sets it
    assert figures["far_threshold_ps"] == pytest.approx(282.5, abs=3)
    assert figures["far_step_ps"] == pytest.approx(25, abs=2)
    assert figures["far_ratio"] == pytest.approx(figures["far_threshold_ps"] / figures["pfd_reset_ps"], rel=1e-6)


def test_falling_gain_fails(tmp_path):
    write_bench_files(tmp_path)
    (tmp_path / "tune.txt").write_text("band_code low_v high_v window_low_v window_high_v\n1 0.65 0.55 0.3 0.9\n")
    with pytest.raises(MeasureError, match="order"):
        detector.evaluate(tmp_path)


def test_missing_oscillator_run_fails(tmp_path):
    write_bench_files(tmp_path)
    (tmp_path / "oscillator_high.dat").unlink()
    with pytest.raises(MeasureError, match="no such waveform"):
        detector.evaluate(tmp_path)


def test_gain_taken_off_the_nearest_band_fails(tmp_path):
    write_bench_files(tmp_path)
    (tmp_path / "search.txt").write_text("band_code frequency_hz\n3 10.45e9\n2 10.84e9\n1 10.99e9\n")
    with pytest.raises(MeasureError, match="nearest"):
        detector.evaluate(tmp_path)


def test_lock_outside_the_window_fails(tmp_path):
    write_bench_files(tmp_path)
    (tmp_path / "tune.txt").write_text("band_code low_v high_v window_low_v window_high_v\n1 0.55 0.65 0.3 0.6\n")
    with pytest.raises(MeasureError, match="outside the window"):
        detector.evaluate(tmp_path)


# WORST OF SEVERAL

def test_worst_picks_the_largest_magnitude_in_either_order():
    assert detector.worst([1.0, -3.0, 2.0]) == -3.0
    assert detector.worst([2.0, -3.0, 1.0]) == -3.0
    assert detector.worst([3.0, -1.0]) == 3.0
    assert detector.worst([-1.0, 3.0]) == 3.0


def test_worst_mismatch_at_the_low_end(tmp_path):
    # the worst first: 4% at 0.3 V, which is held run 1
    write_bench_files(tmp_path, lows=((122.4e-6, 117.6e-6), (120e-6, 119e-6)))
    assert detector.evaluate(tmp_path)["mismatch_worst_pct"] == pytest.approx(4.0, abs=0.01)


def test_worst_mismatch_at_the_high_end(tmp_path):
    # the worst last: -3% at 0.9 V, which is held run 2
    write_bench_files(tmp_path, lows=((120e-6, 119e-6), (118.2e-6, 121.8e-6)))
    figures = detector.evaluate(tmp_path)
    assert figures["mismatch_worst_pct"] == pytest.approx(-3.0, abs=0.01)
    assert figures["mismatch_low_pct"] == pytest.approx(0.8368, abs=0.01)


def test_widest_reset_pulse_is_picked_whichever_drive_it_is(tmp_path):
    wave = held_wave(29)
    zero = FIRST + (WARM + detector.ZERO_CYCLE) * PERIOD
    near = (wave["time"] > zero - PERIOD / 4) & (wave["time"] < zero + PERIOD / 2)
    wider = pulse(wave["time"], zero, 170e-12)
    wave["upb"] = np.where(near, SUPPLY - wider, wave["upb"])
    write_bench_files(tmp_path)
    write_held(tmp_path, 0, wave)
    figures = detector.evaluate(tmp_path)
    assert figures["upb_reset_ps"] == pytest.approx(170, abs=2)
    assert figures["pfd_reset_ps"] == pytest.approx(170, abs=2)


# BAD INPUT

def test_wrong_sign_of_the_up_current_fails(tmp_path):
    write_bench_files(tmp_path, lows=((-120e-6, 119e-6), None))
    with pytest.raises(MeasureError, match="wrong sign"):
        detector.evaluate(tmp_path)


def test_wrong_sign_of_the_down_current_fails(tmp_path):
    write_bench_files(tmp_path, lows=(None, (120e-6, -119e-6)))
    with pytest.raises(MeasureError, match="wrong sign"):
        detector.evaluate(tmp_path)


def test_missing_files_fail(tmp_path):
    with pytest.raises(MeasureError):
        detector.evaluate(tmp_path)


def test_failed_deck_fails(tmp_path):
    write_bench_files(tmp_path)
    (tmp_path / "failed.txt").write_text("failed\n")
    with pytest.raises(MeasureError, match="failed measure"):
        detector.evaluate(tmp_path)


def test_failed_frequency_measure_fails(tmp_path):
    write_bench_files(tmp_path)
    (tmp_path / "search.txt").write_text("band_code frequency_hz\n3 -1e10\n")
    with pytest.raises(MeasureError, match="failed"):
        detector.evaluate(tmp_path)


def test_garbled_table_fails(tmp_path):
    write_bench_files(tmp_path)
    (tmp_path / "held.txt").write_text("run vctrl_v\n0 banana\n1 0.3\n2 0.9\n")
    with pytest.raises(MeasureError, match="not a number"):
        detector.evaluate(tmp_path)


def test_garbled_waveform_fails(tmp_path):
    write_bench_files(tmp_path)
    (tmp_path / "held0.dat").write_text("0 0.1 0 0.2\n1e-12 0.3\n")
    with pytest.raises(MeasureError):
        detector.evaluate(tmp_path)


def test_far_that_never_sets_fails():
    with pytest.raises(MeasureError, match="never set"):
        detector.far_threshold([100e-12, 200e-12], [False, False])


def test_far_set_at_every_width_fails():
    with pytest.raises(MeasureError, match="every width"):
        detector.far_threshold([100e-12, 200e-12], [True, True])


def test_far_out_of_order_fails():
    with pytest.raises(MeasureError, match="monotonic"):
        detector.far_threshold([100e-12, 200e-12, 300e-12], [False, True, False])


def test_far_not_cleared_fails(tmp_path):
    wave = held_wave(29)
    wave["far"] = np.where(wave["time"] > FIRST + (WARM + 19) * PERIOD - 0.2e-9, SUPPLY, wave["far"])
    write_bench_files(tmp_path)
    write_held(tmp_path, 0, wave)
    with pytest.raises(MeasureError, match="clr"):
        detector.evaluate(tmp_path)


def test_no_sign_change_fails():
    rows = np.array([[-100e-12, 1e-15], [0, 2e-15]])
    with pytest.raises(MeasureError, match="sign"):
        detector.balance_skew(rows)


def test_script_exits_non_zero_on_a_missing_folder(tmp_path, capsys):
    assert detector.main(["detector", str(tmp_path / "absent")]) == 1
    assert "detector:" in capsys.readouterr().err


def test_balance_mode_writes_the_skew(tmp_path, capsys):
    write_bench_files(tmp_path)
    assert detector.main(["detector", "--balance", str(tmp_path)]) == 0
    assert float((tmp_path / "balance.txt").read_text()) == pytest.approx(BALANCE, abs=1e-12)
    assert float((tmp_path / "vlock.txt").read_text()) == pytest.approx(0.55 + 50e6 / 575e6, abs=0.002)


def test_missing_converter_delay_fails(tmp_path):
    write_bench_files(tmp_path)
    (tmp_path / "advance.txt").unlink()
    with pytest.raises(MeasureError, match="advance.txt"):
        detector.evaluate(tmp_path)


def test_failed_converter_delay_fails(tmp_path):
    write_bench_files(tmp_path, advance="-1")
    with pytest.raises(MeasureError, match="a measure failed"):
        detector.evaluate(tmp_path)


def test_garbled_converter_delay_fails(tmp_path):
    write_bench_files(tmp_path, advance="banana")
    with pytest.raises(MeasureError, match="not a delay"):
        detector.evaluate(tmp_path)


def test_held_run_short_of_its_warm_up_and_schedule_fails(tmp_path):
    write_bench_files(tmp_path)
    write_held(tmp_path, 0, held_wave(29 - WARM))
    with pytest.raises(MeasureError, match="warm-up"):
        detector.evaluate(tmp_path)
