import numpy as np
import pytest

from measure import pump_charge
from measure.pump_charge import (COLUMNS, PERIOD, WARM_CYCLES, evaluate, gain_errors, main,
                                 settling_cycles, worst)
from measure.wave import MeasureError

SUPPLY = 1.2
FIRST = 0.8e-9 + WARM_CYCLES * PERIOD    # cycle 0, after the warm-up cycles
STEP = 5e-12
EDGE = 40e-12
RESET = 150e-12
ICP = 120e-6
LONG = 1.1e-9
SKEWS = {3: LONG, 5: -LONG, 8: PERIOD / 36, 10: -PERIOD / 36, 12: PERIOD / 12, 14: -PERIOD / 12}
QUIET = (20, 125)
ENABLE = (136.5, 147.5)


# SYNTHETIC PUMP

def pulses(time, starts, stops):
    """Logic level that is high from each start to its stop, with linear edges."""
    level = np.zeros_like(time)
    for start, stop in zip(starts, stops):
        rise = np.clip((time - start) / EDGE, 0, 1)
        fall = np.clip((time - stop) / EDGE, 0, 1)
        level += rise - fall
    return SUPPLY * level


def detector(ref_edges, fb_edges):
    """Up and dn intervals of an ideal three-state detector with a fixed reset delay."""
    events = sorted([(edge, "ref") for edge in ref_edges] + [(edge, "fb") for edge in fb_edges])
    up, down = [], []
    up_start = down_start = None
    for edge, name in events:
        if name == "ref" and up_start is None:
            up_start = edge
        if name == "fb" and down_start is None:
            down_start = edge
        if up_start is not None and down_start is not None:
            up.append((up_start, edge + RESET))
            down.append((down_start, edge + RESET))
            up_start = down_start = None
    return up, down


def write_run(folder, index, cycles, up_current=ICP, down_current=ICP, short_gain=1.0, extra=None,
              with_recovery=False):
    time = np.arange(0, FIRST + cycles * PERIOD, STEP)
    ref_edges, fb_edges = [], []
    for cycle in range(-WARM_CYCLES, cycles):
        edge = FIRST + cycle * PERIOD
        if not (with_recovery and QUIET[0] <= cycle < QUIET[1]):
            ref_edges.append(edge)
        fb_edges.append(edge + (SKEWS.get(cycle, 0.0) if cycle < 18 else 0.0))
    up, down = detector(ref_edges, fb_edges)
    up_level = pulses(time, *zip(*up))
    down_level = pulses(time, *zip(*down))

    gain = np.ones_like(time)
    for start, stop in up + down:
        if stop - start < 0.5e-9:
            gain[(time >= start) & (time <= stop + EDGE)] = short_gain
    current = gain * (up_current * up_level - down_current * down_level) / SUPPLY

    enable = np.full_like(time, SUPPLY)
    if with_recovery:
        off, on = (FIRST + share * PERIOD for share in ENABLE)
        enable = SUPPLY - pulses(time, [off], [on])
        current = current * enable / SUPPLY
    if extra is not None:
        current = current + extra(time)

    columns = {
        "ref": pulses(time, ref_edges, [edge + PERIOD / 2 for edge in ref_edges]),
        "fb": pulses(time, fb_edges, [edge + PERIOD / 4 for edge in fb_edges]),
        "up": up_level, "dn": down_level, "en": enable, "out": np.full_like(time, 0.6),
        "pump": current, "supply": np.full_like(time, 300e-6),
    }
    data = np.column_stack([array for name in COLUMNS for array in (time, columns[name])])
    np.savetxt(folder / f"charge{index}.dat", data, fmt="%.9e")


def bench_folder(folder, order=(0.6, 0.3, 0.9), **options):
    """Three held runs, the first at vmid with the recovery schedule, as the deck writes them."""
    run_options = options.pop("runs", {})
    lines = ["run vctrl_v"]
    for index, vctrl in enumerate(order):
        settings = dict(options, **run_options.get(vctrl, {}))
        write_run(folder, index, 158 if index == 0 else 18, with_recovery=index == 0, **settings)
        lines.append(f"{index} {vctrl}")
    (folder / "held.txt").write_text("\n".join(lines) + "\n")
    (folder / "advance.txt").write_text("3.1e-10\n")
    return folder


def cycle_window(cycle, time):
    edge = FIRST + cycle * PERIOD
    return (time >= edge - PERIOD / 4) & (time < edge + 3 * PERIOD / 4)


# WHOLE BENCH

def test_ideal_pump_meets_every_row(tmp_path):
    figures = evaluate(bench_folder(tmp_path))
    assert figures["charge_gain_error_pct"] < 1
    assert figures["charge_offset_fc"] < 0.05
    assert figures["recovery_cycles"] == 0
    assert figures["icp_up_mid_ua"] == pytest.approx(120, rel=1e-3)
    assert figures["icp_down_mid_ua"] == pytest.approx(120, rel=1e-3)


def test_twice_the_charge_fails_the_gain(tmp_path):
    figures = evaluate(bench_folder(tmp_path, short_gain=2.0))
    assert figures["charge_gain_error_pct"] == pytest.approx(100, abs=5)


def test_half_the_charge_fails_the_gain(tmp_path):
    figures = evaluate(bench_folder(tmp_path, short_gain=0.5))
    assert figures["charge_gain_error_pct"] == pytest.approx(50, abs=3)


def test_swapped_pump_is_rejected(tmp_path):
    bench_folder(tmp_path, up_current=-ICP, down_current=-ICP)
    with pytest.raises(MeasureError, match="wrong sign|dead or reversed"):
        evaluate(tmp_path)


def test_dead_pump_is_rejected(tmp_path):
    bench_folder(tmp_path, up_current=0.0, down_current=0.0)
    with pytest.raises(MeasureError):
        evaluate(tmp_path)
    assert main(["pump_charge", str(tmp_path)]) == 1


def test_mismatch_shows_as_offset(tmp_path):
    # 10% more up current over the 150 ps reset is 1.8 fC at zero skew
    figures = evaluate(bench_folder(tmp_path, up_current=1.1 * ICP))
    assert figures["charge_offset_fc"] == pytest.approx(1.1 * ICP * RESET * 1e15 - ICP * RESET * 1e15, rel=0.1)


def test_down_mismatch_shows_as_offset_of_its_size(tmp_path):
    # 10% more down current leaves -1.8 fC in every zero-skew cycle. Cycle 7 gets 2.3 fC more and
    # ends at +0.5 fC, the largest signed charge of the run.
    def extra(time):
        current = np.zeros_like(time)
        current[cycle_window(7, time)] = 2.3e-15 / PERIOD
        return current

    figures = evaluate(bench_folder(tmp_path, down_current=1.1 * ICP, extra=extra))
    assert figures["offset_mid_fc"] == pytest.approx(0.1 * ICP * RESET * 1e15, rel=0.1)
    assert figures["charge_offset_fc"] == pytest.approx(0.1 * ICP * RESET * 1e15, rel=0.1)


@pytest.mark.parametrize("order", [(0.3, 0.6, 0.9), (0.9, 0.6, 0.3)])
def test_worst_run_is_found_first_or_last(tmp_path, order):
    # the run at 0.3 V alone gets 10% more up current, and it is written first or last
    figures = evaluate(bench_folder(tmp_path, order=(0.6,) + tuple(v for v in order if v != 0.6),
                                    runs={0.3: dict(up_current=1.1 * ICP)}))
    assert figures["offset_low_fc"] > 1.5
    assert figures["offset_high_fc"] < 0.05
    assert figures["charge_offset_fc"] == figures["offset_low_fc"]


def test_slow_recovery_after_the_down_state(tmp_path):
    resume = FIRST + QUIET[1] * PERIOD

    def extra(time):
        # 5 fC in each of the first three counted cycles, none later
        current = np.zeros_like(time)
        for cycle in range(QUIET[1] + 1, QUIET[1] + 4):
            window = cycle_window(cycle, time)
            current[window] = 5e-15 / PERIOD
        return current * (time > resume)

    figures = evaluate(bench_folder(tmp_path, runs={0.6: dict(extra=extra)}))
    assert figures["recovery_down_cycles"] == 3
    assert figures["recovery_enable_cycles"] == 0
    assert figures["recovery_cycles"] == 3


def test_slow_recovery_after_enable(tmp_path):
    def extra(time):
        current = np.zeros_like(time)
        first_counted = int(np.ceil(ENABLE[1] + 0.25))
        current[cycle_window(first_counted + 4, time)] = -3e-15 / PERIOD
        return current

    figures = evaluate(bench_folder(tmp_path, runs={0.6: dict(extra=extra)}))
    assert figures["recovery_enable_cycles"] == 5
    assert figures["recovery_cycles"] == 5


# PARTS

def test_gain_errors_known_answer():
    skews = np.array([100e-12, -100e-12])
    errors = gain_errors(skews, np.array([12e-15, -15e-15]), up=100e-6, down=120e-6)
    assert errors == pytest.approx([20.0, 25.0])


def test_gain_errors_catch_a_swapped_sign():
    skews = np.array([100e-12, -100e-12])
    errors = gain_errors(skews, -ICP * skews, up=ICP, down=ICP)
    assert errors == pytest.approx([200.0, 200.0])


def test_gain_errors_reject_a_dead_pump():
    with pytest.raises(MeasureError, match="dead"):
        gain_errors(np.array([100e-12]), np.array([0.0]), up=0.0, down=0.0)


@pytest.mark.parametrize("charges, count", [
    ([3e-15, 0.2e-15, 0.1e-15], 1),
    ([0.1e-15, 0.2e-15, 3e-15], 3),
    ([0.1e-15, 0.2e-15, 0.3e-15], 0),
    ([-2e-15, -1.5e-15, 0.5e-15, 0.1e-15], 2),
])
def test_settling_cycles(charges, count):
    assert settling_cycles(charges) == count


@pytest.mark.parametrize("values", [[5.0, 1.0, 2.0], [1.0, 2.0, 5.0]])
def test_worst_in_both_orders(values):
    assert worst(values) == 5.0


def test_worst_rejects_nan():
    with pytest.raises(MeasureError):
        worst([1.0, float("nan")])


# BAD INPUT

def test_missing_run_fails(tmp_path):
    bench_folder(tmp_path)
    (tmp_path / "charge2.dat").unlink()
    with pytest.raises(MeasureError, match="no such"):
        evaluate(tmp_path)


@pytest.mark.parametrize("content", [None, "-1\n", "x\n"])
def test_bad_converter_delay_fails(tmp_path, content):
    # no file, the -1 that the deck writes when its measure of the delay failed, and no number
    bench_folder(tmp_path)
    if content is None:
        (tmp_path / "advance.txt").unlink()
    else:
        (tmp_path / "advance.txt").write_text(content)
    with pytest.raises(MeasureError):
        evaluate(tmp_path)


def test_garbled_list_fails(tmp_path):
    bench_folder(tmp_path)
    (tmp_path / "held.txt").write_text("run vctrl_v\n0 0.6\n1 x\n")
    with pytest.raises(MeasureError):
        evaluate(tmp_path)


def test_empty_folder_exits_non_zero(tmp_path):
    assert main(["pump_charge", str(tmp_path)]) == 1


def test_short_record_fails(tmp_path):
    bench_folder(tmp_path)
    write_run(tmp_path, 1, 12)
    with pytest.raises(MeasureError):
        evaluate(tmp_path)


def test_schedule_constants_match_the_deck():
    deck = (pump_charge.Path(__file__).resolve().parent.parent / "benches" / "pump_charge.sp").read_text()
    for cycle in pump_charge.SKEW_CYCLES:
        assert f"skew{cycle}={{" in deck
    for cycle in pump_charge.ZERO_CYCLES:
        assert f"skew{cycle}=0" in deck
