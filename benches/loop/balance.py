"""The detector's balance at the lock voltage, from this bench's own pfd, pump and filter run."""

from pathlib import Path
from types import SimpleNamespace

from benches.loop.netlist import BenchError
from benches.model import (LOCATE_DEG, Runner, converter_delay, detector_deck, detector_schedule, filter_and_bias,
                           read_detector)
from model.loop import LoopError, zero_crossing


def balance(corner, folder, vctrl, tally):
    """Skew of fb against ref, in degrees, at which the net charge a reference cycle into the filter
    crosses zero, with pfd, cp and lpf on transistors at vctrl and fb through cml2cmos."""
    runner = Runner(Path(folder))
    try:
        filtered, elements, _ = filter_and_bias(corner, runner)
        bias = filtered["bias"]
        advance = converter_delay(corner, runner, bias)
        errors = detector_schedule(0.0, LOCATE_DEG)
        text, lags, _ = detector_deck(corner, bias, errors, vctrl, elements["varactor"] + elements["vcmon"], advance)
        phases, charges, swing = read_detector(runner("balance", text), lags, errors, corner.vddl)
    finally:
        tally.add(SimpleNamespace(seconds=runner.seconds), 0)
    try:
        offset = zero_crossing(phases, charges)
    except LoopError as exc:
        raise BenchError(f"no balance within {max(LOCATE_DEG)} degrees at vctrl {vctrl:.4f} V: {exc}") from exc
    return dict(balance_deg=offset, vctrl=vctrl, vctrl_swing=swing, phase_deg=list(phases), charge=list(charges))
