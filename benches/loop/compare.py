"""The loop model fed with what this bench measured, for the ten-cycle prediction and the settling comparison."""

import numpy as np

from benches.loop.netlist import F_REF, RATIO, WINDOW_EDGE
from measure.wave import MeasureError
from model.loop import LinearCurve, Loop, LoopError, LoopParams, settle

# The model's hold, far and amplitude inputs play no part in these runs, so they carry placeholders.
UNUSED = dict(leakage=0.0, dead_zone=0.0, bias_start=0.0, hold_resistance=1e3)


def loop_params(corner, fit, elements, icp, pfd_reset, mismatch=0.0):
    timing = fit["timing"]
    try:
        return LoopParams(
            f_ref=F_REF, ratio=RATIO, icp=icp, up_down_mismatch=mismatch, pfd_reset=pfd_reset,
            far_width=2 * pfd_reset, r1=elements["r1"], c1=elements["c1"], c2=elements["c2"], r3=elements["r3"],
            c3=elements["c3"], divider_delay=timing["chain_delay"] + timing["converter_delay"],
            window=(WINDOW_EDGE, corner.vddl - WINDOW_EDGE), vmid=corner.vddl / 2,
            bands={fit["band"]: {"vctrl": list(fit["levels"]), "freq": list(fit["frequencies"])}},
            amplitude={fit["band"]: {"trim": 0, "slope": 0.0}}, vddl=corner.vddl, temp=corner.temp,
            corner=corner.name, generated_by="benches/loop.py", **UNUSED)
    except LoopError as exc:
        raise MeasureError(f"loop parameters from this bench: {exc}") from exc


def predicted_errors(params, band, start_deg, own_hz, kvco, start_nodes, cycles=10):
    """Phase error at each of cycles + 1 reference edges from start_deg, with the oscillator at
    own_hz at the starting vctrl and the filter nodes (pump node, C1, vctrl) where the run had them."""
    vctrl = float(start_nodes[2])
    loop = Loop(params, band, vctrl, curves={band: LinearCurve(vctrl, own_hz, kvco)})
    loop.state = np.array([float(value) for value in start_nodes])
    loop.phase_step(start_deg)
    errors = np.array([loop.step().phase_error for _ in range(cycles + 1)])
    if not np.all(np.isfinite(errors)):
        raise MeasureError("the model lost a feedback edge in the ten-cycle prediction")
    return errors


def model_settle(params, band, kvco, vlock, step_deg):
    try:
        return settle(params, kvco, band, vlock, step_deg=step_deg)
    except LoopError as exc:
        raise MeasureError(f"the model's settling: {exc}") from exc


# PUMP AND PFD FROM A RUN

def overlaps(wave, level, bounds):
    """Time with both up and dn above level in each interval between bounds."""
    both = ((wave["up"] > level) & (wave["dn"] > level)).astype(float)
    total = np.concatenate([[0.0], np.cumsum(np.diff(wave["time"]) * both[:-1])])
    return np.diff(np.interp(bounds, wave["time"], total))


def on_times(wave, name, level, bounds):
    high = (wave[name] > level).astype(float)
    total = np.concatenate([[0.0], np.cumsum(np.diff(wave["time"]) * high[:-1])])
    return np.diff(np.interp(bounds, wave["time"], total))


def _bounds(centres, period):
    return np.concatenate([centres - period / 2, [centres[-1] + period / 2]])


def pump_currents(wave, centres, charge, level, period):
    """Up and down currents from each cycle's charge against its up and dn on-times, by least squares."""
    bounds = _bounds(centres, period)
    up = on_times(wave, "up", level, bounds)
    dn = on_times(wave, "dn", level, bounds)
    if np.ptp(up - dn) < 20e-12:
        raise MeasureError("the net on-time moves by under 20 ps over the cycles, too little to part up from down")
    (source, sink), *_ = np.linalg.lstsq(np.column_stack([up, -dn]), charge, rcond=None)
    if not (source > 0 and sink > 0):
        raise MeasureError(f"pump currents up {source:.3g} A and down {sink:.3g} A must both be positive")
    return float(source), float(sink)


def _across_step(wave, before, after, period, cycles, moved, what):
    """Change of charge a cycle over the change of moved(centres, bounds), across a reference step."""
    if before.size < cycles or after.size < cycles:
        raise MeasureError(f"need {cycles} cycles on either side of the step")
    centres = np.concatenate([before[-cycles:], after[:cycles]])
    bounds = _bounds(centres, period)
    charge = np.diff(np.interp(bounds, wave["time"], _cumulative(wave)))
    values = moved(centres, bounds)
    change = np.mean(values[cycles:]) - np.mean(values[:cycles])
    if abs(change) < 20e-12:
        raise MeasureError(f"the step moved {what} by only {change * 1e12:.1f} ps")
    return float((np.mean(charge[cycles:]) - np.mean(charge[:cycles])) / change)


def pump_current_at_step(wave, before, after, level, period, cycles=3):
    """Pump current from the change of charge and of net on-time across a reference step.

    Taking the change cancels a steady offset of the pump and any leak that the loop holds.
    """
    def net_on_time(_, bounds):
        return on_times(wave, "up", level, bounds) - on_times(wave, "dn", level, bounds)

    icp = _across_step(wave, before, after, period, cycles, net_on_time, "the net on-time")
    if not icp > 0:
        raise MeasureError(f"the pump current across the step came out as {icp:.3g} A")
    return icp


def pump_gain_at_step(wave, before, after, error_times, errors_deg, period, cycles=3):
    """Charge a cycle per second of phase error, from the change of both across a reference step.

    This is the gain that the loop sees. It differs from the pump current when the PFD's net
    on-time is not the phase error, as near zero phase where the reset pulse adds to it.
    """
    def phase_error(centres, _):
        return np.interp(centres, error_times, errors_deg) / 360.0 * period

    gain = _across_step(wave, before, after, period, cycles, phase_error, "the phase error")
    if not gain > 0:
        raise MeasureError(f"the charge against phase error across the step came out as {gain:.3g} A")
    return gain


def _cumulative(wave):
    time = wave["time"]
    return np.concatenate([[0.0], np.cumsum(np.diff(time) * 0.5 * (wave["pump"][1:] + wave["pump"][:-1]))])


def pfd_reset(wave, centres, level, period):
    """The PFD's both-on time, the median over the cycles."""
    reset = float(np.median(overlaps(wave, level, _bounds(centres, period))))
    if not reset > 0:
        raise MeasureError("up and dn were never on together")
    return reset


def static_mismatch(static_deg, reset, period):
    """Down over up current less one that holds the static phase error against the reset pulse."""
    return static_deg / 360.0 * period / reset

