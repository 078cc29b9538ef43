import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "logic"))

from fast_loop import OpenLoop, QuickCurve  # noqa: E402
from model.loop import Loop, LoopParams, curve  # noqa: E402


def params():
    voltages = np.linspace(0.3, 0.9, 5)
    bands = {band: {"vctrl": list(voltages),
                    "freq": list(11.35e9 - 0.185e9 * band + 800e6 * (voltages - 0.6) - 150e6 * (voltages - 0.6) ** 2)}
             for band in range(8)}
    amplitude = {band: {"trim": 10.0 + 0.5 * band, "slope": 0.05} for band in range(8)}
    return LoopParams(f_ref=350e6, ratio=31, icp=120e-6, up_down_mismatch=0.02, leakage=2e-9, pfd_reset=100e-12,
                      dead_zone=0.0, far_width=250e-12, r1=10e3, c1=14e-12, c2=0.3e-12, r3=5e3, c3=0.6e-12,
                      divider_delay=280e-12, window=(0.3, 0.9), vmid=0.6, bands=bands, amplitude=amplitude,
                      bias_start=1.7e-6, hold_resistance=12e3)


def open_run(model, periods):
    edges, records = [], []
    for _ in range(periods // 4):
        step = model.steps(4) if isinstance(model, OpenLoop) else [model.step() for _ in range(4)]
        records += step
        edges += [edge for record in step for edge in record.fb_edges]
    return np.array(edges), records


def start(cls, vctrl=0.85):
    model = cls(params(), 3, vctrl)
    model.hold, model.cp_en = True, False
    return model


def test_open_loop_edges_follow_the_model():
    reference, _ = open_run(start(Loop), 400)
    fast, _ = open_run(start(OpenLoop), 400)
    assert fast.size == reference.size > 300
    assert np.max(np.abs(fast - reference)) < 0.1e-12


def test_open_loop_vctrl_and_frequency_follow_the_model():
    _, reference = open_run(start(Loop), 200)
    _, fast = open_run(start(OpenLoop), 200)
    assert [r.vctrl for r in fast] == pytest.approx([r.vctrl for r in reference], abs=1e-6)
    assert [r.frequency for r in fast] == pytest.approx([r.frequency for r in reference], rel=1e-9)


def test_pump_enabled_again_uses_the_model_step():
    model = start(OpenLoop)
    open_run(model, 40)
    model.hold, model.cp_en = False, True
    records = model.steps(8)
    assert len(records) == 8 and all(record.fb_edges for record in records)
    assert any(record.up_time > 0 or record.dn_time > 0 for record in records)


def test_stopped_oscillator_gives_no_edges():
    model = start(OpenLoop)
    model.running = False
    edges, records = open_run(model, 40)
    assert edges.size == 0 and all(record.frequency == 0 for record in records)


def test_quick_curve_gives_the_fitted_curve_bit_for_bit():
    fitted = curve(params(), 5)
    quick = QuickCurve(fitted.voltages, fitted.freqs)
    voltages = np.random.default_rng(4).uniform(-0.2, 1.4, 5000)
    assert np.array_equal(quick.frequency(voltages), fitted.frequency(voltages))
    assert np.array_equal(quick.gain(voltages), fitted.gain(voltages))
    assert all(quick.frequency(v) == fitted.frequency(v) for v in (-0.2, 0.3, 0.61, 0.9, 1.4))


class UncachedLoop(OpenLoop):
    def steps(self, count):
        self._open_key = None
        return super().steps(count)


def test_held_loop_reuses_its_states_with_the_same_records():
    cached, uncached = start(OpenLoop, 0.6), start(UncachedLoop, 0.6)
    solved = []
    solve = cached.filter.states
    cached.filter.states = lambda *args: solved.append(1) or solve(*args)
    for _ in range(1500):
        first, second = cached.steps(4), uncached.steps(4)
        assert [vars(r) for r in first] == [vars(r) for r in second]
    assert cached.state.tobytes() == uncached.state.tobytes() and cached.count == uncached.count
    assert len(solved) < 1000
