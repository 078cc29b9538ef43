import math

import numpy as np
import pytest

from measure import spur
from measure.wave import MeasureError

PERIOD = 1 / 350e6
SUPPLY = 1.2
FIRST = 0.8e-9
EDGE = 50e-12
GAIN = 120e-6           # net charge a cycle over the skew at the pfd, A
DELAY = "3.05e-10"


def square(time, delay, width=PERIOD / 2, edge=EDGE):
    phase = np.mod(time - delay + edge / 2, PERIOD)
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((width + edge - phase) / edge, 0, 1)
    return SUPPLY * np.minimum(rising, falling)


def charge_pulses(time, charges):
    """One smooth current pulse of each cycle's charge, 0.5 ns after that cycle's reference edge."""
    width = 300e-12
    current = np.zeros_like(time)
    for cycle, charge in enumerate(charges):
        phase = time - FIRST - cycle * PERIOD - 0.5e-9
        inside = (phase >= 0) & (phase < width)
        current += np.where(inside, charge / width * (1 - np.cos(2 * math.pi * phase / width)), 0.0)
    return current


def sweep_wave(balance, gain=GAIN, skews_ps=spur.BALANCE_SKEWS_PS, swap=False):
    """The run up to the end of the balance sweep: warm-up cycles at zero skew, then one cycle at each
    skew, with a net charge of gain times the skew less the balance. swap exchanges ref and fb."""
    skews = [0.0] * spur.WARM_CYCLES + [value * 1e-12 for value in skews_ps]
    time = np.arange(0, FIRST + (len(skews) - 0.2) * PERIOD, 2e-12)
    ref = np.zeros_like(time)
    fb = np.zeros_like(time)
    for cycle, skew in enumerate(skews):
        edge = FIRST + cycle * PERIOD
        ref += square(time, edge) * (np.abs(time - edge - PERIOD / 4) < PERIOD / 2)
        fb += square(time, edge + skew) * (np.abs(time - edge - skew - PERIOD / 4) < PERIOD / 2)
    charges = [gain * (skew - balance) if cycle >= spur.WARM_CYCLES else 0.0 for cycle, skew in enumerate(skews)]
    if swap:
        ref, fb = fb, ref
    return time, ref, fb, charge_pulses(time, charges)


def write_sweep(folder, *args, **options):
    time, ref, fb, pump = sweep_wave(*args, **options)
    np.savetxt(folder / "balance.dat", np.column_stack([time, ref, time, fb, time, pump]))


def write_bench(folder, ripple=1e-3, balance=-7e-12, gain=GAIN, skews_ps=spur.BALANCE_SKEWS_PS, swap=False,
                delay=DELAY):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "advance.txt").write_text(delay + "\n")
    (folder / "bias.txt").write_text("cp_a c2c_a\n4.45e-05 4.32e-05\n")
    write_sweep(folder, balance, gain, skews_ps, swap)

    # the lock cycles: fb at the balance, 0.2 fC left a cycle, a ripple of the given amplitude on a drift
    time = np.arange(0, 10 * PERIOD, PERIOD / 400)
    vctrl = 0.6 + 2e-4 * time / time[-1] + ripple * np.sin(2 * math.pi * 350e6 * time + 0.3)
    ref = square(time, FIRST)
    fb = square(time, FIRST + balance)
    pump = charge_pulses(time, [0.2e-15] * 12)
    up_drive = square(time, FIRST, width=110e-12)
    dn_drive = square(time, FIRST + balance, width=145e-12)
    columns = []
    for vector in (vctrl, ref, fb, pump, up_drive, dn_drive):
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
def figures(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pump")
    write_bench(folder)
    return spur.evaluate(folder)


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
    assert spur.spur_dbc(1150e6, 1e-3) - spur.spur_dbc(575e6, 1e-3) == pytest.approx(6.02, abs=0.01)


def test_whole_bench_folder(figures):
    assert figures["spur_dbc"] == pytest.approx(-67.71, abs=0.1)
    assert figures["ripple_uv"] == pytest.approx(1000, rel=0.01)
    assert figures["kvco_mhz_per_v"] == pytest.approx(575, rel=0.01)
    assert figures["lock_band"] == 1
    assert figures["lock_vctrl_v"] == pytest.approx(0.55 + 50e6 / 575e6, abs=0.002)
    assert figures["fb_delay_ps"] == pytest.approx(305, abs=0.01)
    assert figures["balance_skew_ps"] == pytest.approx(-7, abs=0.3)
    assert figures["lock_skew_ps"] == pytest.approx(-7, abs=0.5)
    assert figures["lock_charge_fc"] == pytest.approx(0.2, rel=0.02)


def test_twice_the_ripple_is_six_db_more_spur(tmp_path):
    write_bench(tmp_path, ripple=2e-3)
    figures = spur.evaluate(tmp_path)
    assert figures["ripple_uv"] == pytest.approx(2000, rel=0.01)
    assert figures["spur_dbc"] == pytest.approx(-67.71 + 6.02, abs=0.1)


@pytest.mark.parametrize("balance", [-13e-12, 9e-12])
def test_balance_keeps_its_sign(tmp_path, balance):
    write_sweep(tmp_path, balance)
    assert spur.balance_skew(spur.sweep_rows(tmp_path)) == pytest.approx(balance, abs=0.3e-12)


def test_balance_does_not_depend_on_the_gain(tmp_path):
    write_sweep(tmp_path, 9e-12, gain=2 * GAIN)
    assert spur.balance_skew(spur.sweep_rows(tmp_path)) == pytest.approx(9e-12, abs=0.3e-12)


def test_sweep_rows_are_fb_against_ref(tmp_path):
    write_sweep(tmp_path, 9e-12)
    rows = spur.sweep_rows(tmp_path)
    assert rows[:, 0] == pytest.approx(np.array(spur.BALANCE_SKEWS_PS) * 1e-12, abs=0.3e-12)
    assert rows[:, 1] == pytest.approx(GAIN * (rows[:, 0] - 9e-12), abs=0.05e-15)


def test_swapped_ref_and_fb_move_the_balance_to_the_other_side(tmp_path):
    # with ref and fb exchanged every skew reads with the other sign, and so does the balance
    write_sweep(tmp_path, 9e-12, swap=True)
    rows = spur.sweep_rows(tmp_path)
    assert rows[:, 0] == pytest.approx(-np.array(spur.BALANCE_SKEWS_PS) * 1e-12, abs=0.3e-12)
    assert spur.balance_skew(rows) == pytest.approx(-9e-12, abs=0.3e-12)


# SCRIPT MODES

def test_vlock_and_balance_modes_write_their_files(tmp_path, capsys):
    write_bench(tmp_path)
    assert spur.main(["spur", "--vlock", str(tmp_path)]) == 0
    assert float((tmp_path / "vlock.txt").read_text()) == pytest.approx(0.55 + 50e6 / 575e6, abs=0.002)
    assert spur.main(["spur", "--balance", str(tmp_path)]) == 0
    assert float((tmp_path / "balance.txt").read_text()) == pytest.approx(-7e-12, abs=0.3e-12)


def test_balance_mode_without_a_sign_change_writes_nothing_and_fails(tmp_path, capsys):
    write_bench(tmp_path, balance=80e-12)
    assert spur.main(["spur", "--balance", str(tmp_path)]) == 1
    assert not (tmp_path / "balance.txt").exists()
    assert "spur:" in capsys.readouterr().err


def test_modes_take_one_folder(tmp_path, capsys):
    assert spur.main(["spur", "--balance"]) == 1
    assert spur.main(["spur", "--vlock", str(tmp_path), str(tmp_path)]) == 1


# BAD INPUT

def test_missing_folder_exits_non_zero(tmp_path, capsys):
    assert spur.main(["spur", str(tmp_path / "absent")]) == 1
    assert "spur:" in capsys.readouterr().err


def test_failed_deck_fails(tmp_path):
    write_bench(tmp_path)
    (tmp_path / "failed.txt").write_text("failed\n")
    with pytest.raises(MeasureError, match="failed measure"):
        spur.evaluate(tmp_path)


def test_bias_currents_are_printed(figures):
    assert figures["cp_bias_ua"] == pytest.approx(44.5, abs=1e-6)
    assert figures["c2c_bias_ua"] == pytest.approx(43.2, abs=1e-6)


@pytest.mark.parametrize("content", [None, "cp_a c2c_a\n-1 -1\n"])
def test_failed_bias_point_fails(tmp_path, content):
    write_bench(tmp_path)
    if content is None:
        (tmp_path / "bias.txt").unlink()
    else:
        (tmp_path / "bias.txt").write_text(content)
    with pytest.raises(MeasureError):
        spur.evaluate(tmp_path)


def test_failed_converter_delay_fails(tmp_path):
    write_bench(tmp_path, delay="-1")
    with pytest.raises(MeasureError, match="a measure failed"):
        spur.evaluate(tmp_path)


def test_sweep_short_of_its_cycles_fails(tmp_path):
    write_bench(tmp_path, skews_ps=spur.BALANCE_SKEWS_PS[:-3])
    with pytest.raises(MeasureError, match="warm-up"):
        spur.evaluate(tmp_path)


def test_missing_sweep_fails(tmp_path):
    write_bench(tmp_path)
    (tmp_path / "balance.dat").unlink()
    with pytest.raises(MeasureError):
        spur.evaluate(tmp_path)


def test_short_record_fails():
    time = np.linspace(0, PERIOD, 100)
    with pytest.raises(MeasureError, match="shorter"):
        spur.tone_amplitude(time, np.zeros_like(time), 350e6, 3)


def test_zero_ripple_fails():
    with pytest.raises(MeasureError):
        spur.spur_dbc(575e6, 0.0)
