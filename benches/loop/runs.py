"""Loop runs: ten cycles on transistors, the settling run with the fitted twin, the full run."""

import numpy as np

from benches.loop.fit import MEASURE_FROM, MEASURE_TO, twin_parameters
from benches.loop import logic
from benches.loop.netlist import (F_LOCK, F_REF, OSCILLATOR_AND_DIVIDERS, REFERENCE_EDGE, REFERENCE_LOW,
                                  REFERENCE_STEP, TANK_STEP, TOP_BLOCKS, BenchError, bench_circuit, deck, increasing,
                                  logic_control, realigned_control, reported, run_top, start_hold, top_view)
from measure.lock import own_frequency, run_finished
from measure.wave import crossings, read_wrdata
from sim.ngspice import run

WARM_UP = 4.6e-9
# The filter stays held for 4 reference cycles after the warm-up's long dn state. The pump with the
# dump node gives 2.9 fC and then 0.4 fC in the first two cycles after it at tt (pump_charge bench).
HELD_CYCLES = 4
REFERENCE = "Vref ref_drive 0 pulse({vddl} 0 {delay} {edge} {edge} {low} {period})"
LOGIC_RESET = 2e-9
# The twin starts slow, so that a dead pump lets the error run away from the start rather than sit there.
START_OFFSET = -1e6
LOGIC_ALIGN = 20e-9
BASE_SAVES = [("ref", "v(ref)"), ("fb", "v(xtop.fb)"), ("vctrl", "v(xtop.vctrl)"), ("up", "v(xtop.up)"),
              ("dn", "v(xtop.dn)"), ("pump", "i(v.xtop.vpump_probe)"), ("in", "v(xtop.cpout)"),
              ("zero", "v(xtop.xlpf.zero)")]
TOP_SAVES = BASE_SAVES + [("tp", "v(xtop.tp)"), ("tn", "v(xtop.tn)")]
SETTLING_SAVES = (BASE_SAVES + [("excess", "v(xtop.xosc.excess)"), ("hold", "v(hold)"), ("cp_en", "v(cp_en)"),
                                ("far", "v(far)"), ("lock", "v(lock_logic)")]
                  + [(name, f"v({name}_logic)") for name in logic.OUTPUTS if name.startswith(("band", "trim"))])


def _reference(corner, delay=1.0):
    """The reference source, high and quiet until it falls at delay."""
    return REFERENCE.format(vddl=corner.vddl, delay=delay, edge=REFERENCE_EDGE, low=REFERENCE_LOW, period=1 / F_REF)


def _edges(wave, corner, start, oscillator):
    reference = crossings(wave["time"], wave["ref"], corner.vddl / 2, "rise")
    feedback = crossings(wave["time"], wave["fb"], corner.vddl / 2, "rise")
    last = min(wave["time"][-1], oscillator[-1]) - 0.5 / F_REF
    reference = reference[(reference >= start - 1e-12) & (reference < last)]
    return reference, feedback


def _finish(result, wave, name):
    start, finish = reported(result.log, "start"), reported(result.log, "finish")
    if start is None or finish is None:
        raise BenchError(f"{name} did not report its start and finish")
    run_finished(result.log, finish, wave["time"][-1], tolerance=2 * TANK_STEP)
    return start, finish


# TEN CYCLES ON TRANSISTORS

def ten_cycles(corner, folder, fit, phase_deg):
    """Whole top on transistors, warmed up with the filter held at the fit's lock voltage and the
    reference quiet, then ten reference cycles from phase_deg."""
    period = 1 / F_REF
    saves = TOP_SAVES
    body = (bench_circuit(corner, fit["band"], reference=_reference(corner)) + start_hold(fit["vlock"])
            + "\n" + fit["nodeset"])
    control = realigned_control(corner, WARM_UP, 10.6 * period, phase_deg, [save for _, save in saves],
                                "transistor.dat", TANK_STEP, held_cycles=HELD_CYCLES)
    text = deck("ten reference cycles on transistors", corner, TOP_BLOCKS, top_view(probe_pump=True), body, control)
    result, _ = run_top(text, folder, "transistor", stops=True)
    wave = read_wrdata(folder / "transistor.dat", [name for name, _ in saves])
    points = wave["time"].size
    wave = increasing(wave)
    start, _ = _finish(result, wave, "the ten-cycle run")
    oscillator = crossings(wave["time"], wave["tp"] - wave["tn"], 0.0, "rise")
    reference, feedback = _edges(wave, corner, start, oscillator)
    warm = (wave["time"] >= MEASURE_FROM) & (wave["time"] <= MEASURE_TO)
    if reference.size == 0:
        raise BenchError("no reference edge after the start of the ten-cycle run")
    first = reference[0]
    nodes = [float(np.interp(first, wave["time"], wave[name])) for name in ("in", "zero", "vctrl")]
    return dict(wave=wave, ref=reference, fb=feedback, osc=oscillator, start=start, seconds=result.seconds,
                points=points, own=own_frequency(oscillator, MEASURE_FROM, MEASURE_TO),
                warm_vctrl=float(np.mean(wave["vctrl"][warm])), nodes=nodes)


# SETTLING RUN

def settling_view(fit, filter_elements):
    """Top with the oscillator and the dividers as one fitted twin and the loop path on transistors."""
    parameters = twin_parameters(fit) + [f"cin={filter_elements['varactor']:.4g}"]
    band_frequencies = [f"f{code}={F_LOCK + (code - fit['band']) * -160e6:.6g}" for code in range(8)]
    added = ["Xosc vctrl band0 band1 band2 presp presn vdd vddl gnd oscillator_feedback_behav "
             + " ".join(parameters + band_frequencies)]
    transistors = [block for block in TOP_BLOCKS if block not in OSCILLATOR_AND_DIVIDERS]
    return top_view(dropped=OSCILLATOR_AND_DIVIDERS, added=added, probe_pump=True), transistors


def start_voltage(fit, offset=START_OFFSET):
    """vctrl at which the fitted twin runs offset away from the lock frequency."""
    return fit["vlock"] + offset / fit["kvco"]


def settling(corner, folder, fit, filter_elements, phase_deg, length, step_at, step_deg):
    """The loop from START_OFFSET off the lock frequency with the oscillator twin and lo_ctrl, stepped
    by step_deg at step_at after lo_ctrl closes the loop."""
    saves = SETTLING_SAVES
    top, transistors = settling_view(fit, filter_elements)
    vvp = logic.build(folder, fit["band"])
    body = (bench_circuit(corner, fit["band"], reference=_reference(corner, 1e-9), kick=False,
                          excluded=logic.DRIVEN, reset_at=LOGIC_RESET)
            + start_hold(start_voltage(fit)) + logic.netlist(vvp, corner.vddl))
    control = logic_control(corner, LOGIC_ALIGN, length, phase_deg, [save for _, save in saves], "settling.dat",
                            REFERENCE_STEP, step_at, step_deg)
    text = deck("loop settling with the fitted oscillator and dividers", corner, transistors, top, body, control)
    result, _ = run(text, folder, "settling", stops=True)
    wave = read_wrdata(folder / "settling.dat", [name for name, _ in saves])
    points = wave["time"].size
    wave = increasing(wave)
    start, _ = _finish(result, wave, "the settling run")
    step = reported(result.log, "step")
    if step is None:
        raise BenchError("the settling run did not report its phase step")
    if start < LOGIC_ALIGN + 0.3 / F_REF:
        raise BenchError(f"lo_ctrl enabled the pump at {start * 1e9:.1f} ns, before the reference was aligned")
    cycles = F_LOCK * wave["time"] + wave["excess"]
    whole = np.arange(np.ceil(cycles[0]), np.floor(cycles[-1]) + 1)
    oscillator = np.interp(whole, cycles, wave["time"])
    reference, feedback = _edges(wave, corner, start, oscillator)
    return dict(wave=wave, ref=reference, fb=feedback, osc=oscillator, start=start, step=step,
                seconds=result.seconds, points=points)


# FULL TRANSISTOR RUN

def full(corner, folder, fit, phase_deg, length, step_at, step_deg):
    """The whole top on transistors from the lock voltage, stepped by step_deg at step_at."""
    saves = TOP_SAVES
    body = (bench_circuit(corner, fit["band"], reference=_reference(corner)) + start_hold(fit["vlock"])
            + "\n" + fit["nodeset"])
    control = realigned_control(corner, WARM_UP, length, phase_deg, [save for _, save in saves], "full.dat",
                                TANK_STEP, held_cycles=HELD_CYCLES, step_at=step_at, step_deg=step_deg)
    text = deck("closed loop on transistors", corner, TOP_BLOCKS, top_view(probe_pump=True), body, control)
    result, _ = run_top(text, folder, "full", stops=True)
    wave = read_wrdata(folder / "full.dat", [name for name, _ in saves])
    points = wave["time"].size
    wave = increasing(wave)
    start, _ = _finish(result, wave, "the full run")
    oscillator = crossings(wave["time"], wave["tp"] - wave["tn"], 0.0, "rise")
    reference, feedback = _edges(wave, corner, start, oscillator)
    return dict(wave=wave, ref=reference, fb=feedback, osc=oscillator, start=start,
                step=reported(result.log, "step"), seconds=result.seconds, points=points)
