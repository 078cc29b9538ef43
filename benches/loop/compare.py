"""The loop model fed with what this bench measured, for the ten-cycle prediction and the settling comparison."""

import numpy as np

from benches.loop.netlist import F_REF, RATIO, WINDOW_EDGE
from measure.settle import record_cycles, tail_time_constant
from measure.wave import MeasureError
from model.loop import LinearCurve, Loop, LoopError, LoopParams, settle

# The model's hold and start-up inputs play no part in these runs, so they carry placeholders.
UNUSED = dict(bias_start=0.0, hold_resistance=1e3)
BLOCK_FIELDS = ("icp", "up_down_mismatch", "leakage", "pfd_reset", "dead_zone", "far_width", "pump_curve", "detector",
                "r1", "c1", "c2", "r3", "c3")


def loop_params(corner, fit, blocks):
    """The model at the corner: pfd, pump and filter from the block benches run inside this bench
    (benches.model.block_parameters), oscillator and dividers from this bench's fit."""
    timing = fit["timing"]
    missing = [name for name in BLOCK_FIELDS if name not in blocks]
    if missing:
        raise MeasureError(f"the block benches gave no {', '.join(missing)}")
    try:
        return LoopParams(
            f_ref=F_REF, ratio=RATIO, **{name: blocks[name] for name in BLOCK_FIELDS},
            divider_delay=timing["chain_delay"] + timing["converter_delay"],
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


def model_settle(params, band, kvco, vlock, step_deg, before=1000, after=1500):
    """The model's phase error (degrees) at each reference edge around a reference step of step_deg,
    with the edges' times and the step's, on a band that is a straight line of gain kvco through N
    times the reference at vlock, which is what the run measures about its own lock point."""
    try:
        return settle(params, kvco, band, vlock, step_deg=step_deg, before=before, after=after)
    except LoopError as exc:
        raise MeasureError(f"the model's settling: {exc}") from exc


# RECORD LENGTH

# The run's tail came back 1.37 times later than the model's at ff_cold (settle times on the
# 250-cycle record), so both records are made half as long again as the model's own tail asks.
RUN_TAIL_FACTOR = 1.5
WINDOW = 32


def record_length(params, band, kvco, vlock, step_deg):
    """Cycles of the record after the step, from the tail of the model's own response to it, with
    the tail's time constant in cycles and its amplitude at the step."""
    response = model_settle(params, band, kvco, vlock, step_deg)
    after = np.nonzero(response["times"] >= response["step_time"])[0]
    before = np.nonzero(response["times"] < response["step_time"])[0]
    if before.size < WINDOW or after.size < WINDOW:
        raise MeasureError("the model's record is too short to size the run's")
    static = float(np.mean(response["errors"][before[-WINDOW:]]))
    tau, amplitude = tail_time_constant(response["errors"][after] - static)
    cycles = int(np.ceil(RUN_TAIL_FACTOR * record_cycles(tau, amplitude, window=WINDOW)))
    return cycles, tau, amplitude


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


def pfd_reset(wave, centres, level, period):
    """The PFD's both-on time, the median over the cycles."""
    reset = float(np.median(overlaps(wave, level, _bounds(centres, period))))
    if not reset > 0:
        raise MeasureError("up and dn were never on together")
    return reset


def static_mismatch(static_deg, reset, period):
    """Down over up current less one that holds the static phase error against the reset pulse."""
    return static_deg / 360.0 * period / reset

