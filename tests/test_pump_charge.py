import numpy as np
import pytest

from measure import pump_charge
from measure.pump_charge import (COLUMNS, HELD_CYCLES, PERIOD, QUIET_AFTER, WARM_CYCLES, evaluate,
                                 gain_errors, main, settling_cycles, steady_charge, worst)
from measure.wave import MeasureError

SUPPLY = 1.2
FIRST = 0.8e-9 + WARM_CYCLES * PERIOD    # cycle 0, after the warm-up cycles
STEP = 5e-12
EDGE = 40e-12
RESET = 150e-12
ICP = 120e-6
LONG = 1.1e-9
SKEWS = {3: LONG, 5: -LONG, 8: PERIOD / 36, 10: -PERIOD / 36, 12: PERIOD / 12, 14: -PERIOD / 12}
QUIET = (QUIET_AFTER + 1, QUIET_AFTER + 106)    # ref's missing cycles in the run at vmid
ENABLE = (QUIET_AFTER + 117.5, QUIET_AFTER + 128.5)
RECOVERY_CYCLES = QUIET_AFTER + 139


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
        fb_edges.append(edge + SKEWS.get(cycle, 0.0))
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
        write_run(folder, index, RECOVERY_CYCLES if index == 0 else HELD_CYCLES, with_recovery=index == 0,
                  **settings)
        lines.append(f"{index} {vctrl}")
    (folder / "held.txt").write_text("\n".join(lines) + "\n")
    (folder / "advance.txt").write_text("3.1e-10\n")
    (folder / "bias.txt").write_text("cp_a c2c_a\n5.1e-05 4.9e-05\n")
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
    assert figures["charge_offset_fc"] == pytest.approx(0.1 * ICP * RESET * 1e15, rel=0.05)


def test_offset_is_not_counted_as_gain_error(tmp_path):
    # the skewed cycles carry the 1.8 fC of the balance as well, which the gain leaves out
    figures = evaluate(bench_folder(tmp_path, up_current=1.1 * ICP))
    assert figures["charge_gain_error_pct"] < 1


def test_offset_row_takes_the_magnitude(tmp_path):
    # 10% more down current leaves -1.8 fC in every zero-skew cycle. The figure at each vctrl keeps
    # its sign and the row takes its size.
    figures = evaluate(bench_folder(tmp_path, down_current=1.1 * ICP))
    assert figures["offset_mid_fc"] == pytest.approx(-0.1 * ICP * RESET * 1e15, rel=0.05)
    assert figures["charge_offset_fc"] == pytest.approx(0.1 * ICP * RESET * 1e15, rel=0.05)


def moved_tails(share, returned=True):
    """The given share of each skewed cycle's charge leaves it, and lands in the next cycle if returned."""
    def extra(time):
        current = np.zeros_like(time)
        for cycle in (8, 10, 12, 14):
            charge = share * ICP * SKEWS[cycle]
            current[cycle_window(cycle, time)] -= charge / PERIOD
            if returned:
                current[cycle_window(cycle + 1, time)] += charge / PERIOD
        return current
    return extra


def test_tail_in_the_next_cycle_is_not_an_error(tmp_path):
    figures = evaluate(bench_folder(tmp_path, extra=moved_tails(0.3)))
    assert figures["charge_gain_error_pct"] < 1


def test_lost_tail_is_an_error_of_its_size(tmp_path):
    figures = evaluate(bench_folder(tmp_path, extra=moved_tails(0.3, returned=False)))
    assert figures["charge_gain_error_pct"] == pytest.approx(30, abs=1)


@pytest.mark.parametrize("order", [(0.3, 0.6, 0.9), (0.9, 0.6, 0.3)])
def test_worst_run_is_found_first_or_last(tmp_path, order):
    # the run at 0.3 V alone gets 10% more up current, and it is written first or last
    figures = evaluate(bench_folder(tmp_path, order=(0.6,) + tuple(v for v in order if v != 0.6),
                                    runs={0.3: dict(up_current=1.1 * ICP)}))
    assert figures["offset_low_fc"] > 1.5
    assert figures["offset_high_fc"] < 0.05
    assert figures["charge_offset_fc"] == figures["offset_low_fc"]


@pytest.mark.parametrize("order", [(0.3, 0.6, 0.9), (0.9, 0.6, 0.3)])
def test_worst_gain_is_found_first_or_last(tmp_path, order):
    # the run at 0.3 V alone delivers 1.5 times the charge of its short pulses
    figures = evaluate(bench_folder(tmp_path, order=(0.6,) + tuple(v for v in order if v != 0.6),
                                    runs={0.3: dict(short_gain=1.5)}))
    assert figures["gain_error_low_pct"] == pytest.approx(50, abs=3)
    assert figures["gain_error_high_pct"] < 1
    assert figures["charge_gain_error_pct"] == figures["gain_error_low_pct"]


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


def test_recovery_is_counted_against_the_balance(tmp_path):
    # 1.8 fC in every zero-skew cycle is the steady charge, so nothing is left to recover
    figures = evaluate(bench_folder(tmp_path, up_current=1.1 * ICP))
    assert figures["recovery_cycles"] == 0


# PARTS

def test_gain_errors_known_answer():
    # up (10 + 3 - 1) fC against 10 fC, down (-12 - 2 - 1) fC against -12 fC
    skews = np.array([100e-12, -100e-12])
    errors = gain_errors(skews, np.array([10e-15, -12e-15]), np.array([3e-15, -2e-15]), 0.5e-15,
                         up=100e-6, down=120e-6)
    assert errors == pytest.approx([20.0, 25.0], abs=1e-6)


def test_gain_errors_catch_a_swapped_sign():
    skews = np.array([100e-12, -100e-12])
    errors = gain_errors(skews, -ICP * skews, np.zeros(2), 0.0, up=ICP, down=ICP)
    assert errors == pytest.approx([200.0, 200.0], abs=1e-6)


def test_gain_errors_catch_a_swapped_steady_sign():
    # with the steady charge added instead of taken off, this would read 0%
    skews = np.array([100e-12])
    errors = gain_errors(skews, np.array([13e-15]), np.array([1e-15]), 1e-15, up=ICP, down=ICP)
    assert errors == pytest.approx([0.0], abs=1e-6)
    errors = gain_errors(skews, np.array([12e-15]), np.array([0.0]), -1e-15, up=ICP, down=ICP)
    assert errors == pytest.approx([16.6667], abs=1e-3)


def test_gain_errors_reject_a_dead_pump():
    with pytest.raises(MeasureError, match="dead"):
        gain_errors(np.array([100e-12]), np.array([0.0]), np.array([0.0]), 0.0, up=0.0, down=0.0)


def test_gain_errors_need_a_next_charge_for_every_skew():
    with pytest.raises(MeasureError, match="next charge"):
        gain_errors(np.array([100e-12, -100e-12]), np.zeros(2), np.zeros(1), 0.0, up=ICP, down=ICP)


def test_steady_charge_is_the_mean():
    assert steady_charge([1e-15, 2e-15, 3e-15, 2e-15]) * 1e15 == pytest.approx(2.0, abs=1e-9)
    with pytest.raises(MeasureError):
        steady_charge([])
    with pytest.raises(MeasureError):
        steady_charge([1e-15, float("nan")])


@pytest.mark.parametrize("charges, count", [
    ([3e-15, 0.2e-15, 0.1e-15], 1),
    ([0.1e-15, 0.2e-15, 3e-15], 3),
    ([0.1e-15, 0.2e-15, 0.3e-15], 0),
    ([-2e-15, -1.5e-15, 0.5e-15, 0.1e-15], 2),
])
def test_settling_cycles(charges, count):
    assert settling_cycles(charges) == count


@pytest.mark.parametrize("steady, count", [(1.8e-15, 1), (0.0, 3), (-1.8e-15, 3)])
def test_settling_cycles_against_the_steady_charge(steady, count):
    assert settling_cycles([4e-15, 2e-15, 1.5e-15], steady) == count


def test_settling_cycles_reject_nan():
    assert settling_cycles([0.1e-15, float("nan")]) == 2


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


@pytest.mark.parametrize("content", [None, "cp_a c2c_a\n-1 -1\n", "cp_a c2c_a\n5e-05 x\n",
                                     "cp_a c2c_a\n5e-05 2e-4\n"])
def test_bad_bias_currents_fail(tmp_path, content):
    # no file, the -1 of a failed operating point, no number and a current far off 50 uA
    bench_folder(tmp_path)
    if content is None:
        (tmp_path / "bias.txt").unlink()
    else:
        (tmp_path / "bias.txt").write_text(content)
    with pytest.raises(MeasureError):
        evaluate(tmp_path)


def test_bias_currents_are_printed(tmp_path):
    figures = evaluate(bench_folder(tmp_path))
    assert figures["cp_bias_ua"] == pytest.approx(51.0, abs=1e-6)
    assert figures["c2c_bias_ua"] == pytest.approx(49.0, abs=1e-6)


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
    # ref runs from a steady clock from cycle 18 on
    for cycle in pump_charge.ZERO_CYCLES:
        assert cycle >= 18 or f"skew{cycle}=0" in deck
    assert "Vrefclock clock ref_step18 pulse(0 1 {first+18*period}" in deck
    assert f".param held_stop={{first+{pump_charge.HELD_CYCLES}*period}}" in deck
    assert f".param quiet_start={{first+{pump_charge.QUIET_AFTER}.75*period}}" in deck
