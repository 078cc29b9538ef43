"""Decisions and printed figures of the loop bench runs."""

import numpy as np

from benches.loop import logic
from benches.loop.fit import predicted_frequency
from benches.loop.netlist import F_LOCK, F_REF, PUMP_CODE, RATIO
from benches.loop.compare import loop_params, model_settle, pfd_reset, predicted_errors
from measure.charge import cycle_charges
from measure.lock import balance_decision, decide, phase_errors, ten_cycle_decision
from measure.settle import averaged_settling, crossing_difference_pct, step_settling
from measure.wave import MeasureError, crossings

LOCK_COUNT = logic.CLOCK_RATIO * logic.lock_clocks()    # reference cycles from cp_en to lo_ctrl's lock
SETTLE_BAND_DEG = 0.3
# The settling run sizes its record from the model's tail (compare.record_length). A run that is
# not sized, such as the full transistor run, keeps 250 cycles.
SETTLE_RECORD = 250
LAST_CYCLES = 32
AVERAGE_CYCLES = 4


def planned_pump_current(code=PUMP_CODE):
    return 150e-6 * (0.6 + 0.2 * code)


def emit(name, value, note=None):
    print(f"{name} = {value}", flush=True)
    if note:
        print(f"  ({name}: {note})", flush=True)


def minutes(prefix, stats):
    emit(f"{prefix}_run_minutes", f"{stats['seconds'] / 60:.2f}")
    emit(f"{prefix}_points", stats["points"])


def short_of_lock_count(stats):
    """A note for a run shorter than lo_ctrl's acquisition wait and lock count."""
    cycles = stats["ref"].size
    if cycles < LOCK_COUNT:
        return f"{cycles} reference cycles, shorter than lo_ctrl's acquisition and lock count of {LOCK_COUNT}"
    return None


def locked(results):
    """The bench's lock flag: every run that it made must have locked."""
    if not results:
        raise MeasureError("no run gave a lock decision")
    return int(all(results))


# FIT

def report_fit(fit, filter_elements):
    emit("fit_band", fit["band"])
    emit("fit_lock_vctrl", f"{fit['vlock']:.4f}")
    emit("fit_kvco_mhz_per_v", f"{fit['kvco'] / 1e6:.1f}")
    emit("fit_levels", len(fit["levels"]))
    for name in ("r1", "r3"):
        emit(f"filter_{name}_kohm", f"{filter_elements[name] / 1e3:.3f}")
    for name in ("c1", "c2", "c3", "varactor"):
        emit(f"filter_{name}_pf", f"{filter_elements[name] * 1e12:.3f}")
    minutes("fit", dict(seconds=fit["tally"].seconds, points=fit["tally"].points))


def report_divider(fit):
    timing = fit["timing"]
    emit("divider_chain_delay_ps", f"{timing['chain_delay'] * 1e12:.1f}")
    emit("divider_cml2cmos_delay_ps", f"{timing['converter_delay'] * 1e12:.1f}")
    emit("divider_output_duty", f"{timing['duty']:.3f}")
    emit("divider_output_swing_mv", f"{timing['swing'] * 1e3:.0f}")


# TEN CYCLES

def ten_cycle_figures(stats, corner, fit, filter_elements):
    """The run's decision against the model's prediction from the run's own warm-up and start.

    The prediction takes the planned pump current at the pump code and the PFD reset measured in
    the run itself, and the first cycle's charge is held against the same current.
    """
    reference = stats["ref"][:11]
    if reference.size < 11:
        raise MeasureError(f"only {reference.size} reference edges in the ten-cycle run")
    _, errors, period = phase_errors(reference, stats["fb"])
    own_at_start = stats["own"] + fit["kvco"] * (stats["nodes"][2] - stats["warm_vctrl"])
    charge = cycle_charges(stats["wave"]["time"], stats["wave"]["pump"], reference[:10], period)
    reset = pfd_reset(stats["wave"], reference[:10], corner.vddl / 2, period)
    params = loop_params(corner, fit, filter_elements)
    predicted = predicted_errors(params, fit["band"], errors[0], own_at_start, fit["kvco"], stats["nodes"])
    decision = ten_cycle_decision(reference, stats["fb"], stats["osc"], charge, predicted, own_at_start, RATIO,
                                  planned_pump_current())
    return decision, charge, own_at_start, reset


def report_ten_cycles(stats, corner, fit, filter_elements):
    decision, charge, own, reset = ten_cycle_figures(stats, corner, fit, filter_elements)
    emit("transistor_own_ghz", f"{stats['own'] / 1e9:.5f}", f"warm-up at vctrl {stats['warm_vctrl']:.4f} V")
    emit("fit_predicted_own_ghz", f"{predicted_frequency(fit, stats['warm_vctrl']) / 1e9:.5f}")
    emit("transistor_start_offset_mhz", f"{(own - F_LOCK) / 1e6:.2f}")
    emit("transistor_cycles_per_reference_worst", f"{decision['count_worst']:.3f}")
    emit("transistor_cycles_per_feedback_worst", f"{decision['feedback_count_worst']:.3f}")
    print("  transistor phase error by cycle (deg): " + " ".join(f"{value:.2f}" for value in decision["errors"]))
    print("  predicted phase error by cycle (deg):  " + " ".join(f"{value:.2f}" for value in decision["predicted"]))
    emit("transistor_correction_deg", f"{decision['correction_deg']:.2f}")
    emit("transistor_predicted_correction_deg", f"{decision['predicted_correction_deg']:.2f}")
    emit("transistor_worst_departure_deg", f"{decision['worst_departure_deg']:.2f}")
    emit("transistor_pfd_reset_ps", f"{reset * 1e12:.1f}")
    emit("transistor_first_charge_fc", f"{charge[0] * 1e15:.1f}")
    emit("transistor_first_charge_ratio", f"{decision['charge_ratio']:.2f}")
    emit("transistor_vctrl_change_mv", f"{1e3 * (np.interp(stats['ref'][10], stats['wave']['time'], stats['wave']['vctrl']) - stats['nodes'][2]):.2f}")
    emit("transistor_count_ok", decision["count_ok"])
    emit("transistor_charge_ok", decision["charge_ok"])
    emit("transistor_follow_ok", decision["follow_ok"])
    emit("transistor_passed", decision["passed"], short_of_lock_count(stats))
    minutes("transistor", stats)
    return decision["passed"]


# SETTLING

def at_balance(prefix, stats, static_deg):
    """The balance decision on a run's static error, with its figures printed."""
    missing = [name for name in ("balance_deg", "commanded_deg") if name not in stats]
    if missing:
        raise MeasureError(f"the run carries no {' or '.join(missing)}, so its lock cannot be judged")
    _, errors, _ = phase_errors(stats["ref"], stats["fb"])
    decision = balance_decision(static_deg, stats["balance_deg"], errors[0], stats["commanded_deg"])
    emit(f"{prefix}_balance_deg", f"{stats['balance_deg']:.2f}", "zero-charge skew of this bench's pfd and pump run")
    emit(f"{prefix}_start_error_deg", f"{errors[0]:.2f}", f"commanded {stats['commanded_deg']:.1f}")
    emit(f"{prefix}_static_from_balance_deg", f"{decision['offset_deg']:.2f}")
    emit(f"{prefix}_at_balance", decision["at_balance"])
    emit(f"{prefix}_start_applied", decision["start_applied"])
    return decision["locked"]


def report_unstepped(prefix, stats, count=LAST_CYCLES):
    """A run without a step, judged over its last count cycles and against the balance."""
    decision = decide(stats["ref"], stats["fb"], stats["osc"], RATIO, count=count)
    note = f"last {count} reference cycles of {stats['ref'].size}"
    emit(f"{prefix}_locked_at_end", decision["locked"], ", ".join(decision["failed"]) or note)
    emit(f"{prefix}_static_error_deg", f"{decision['static_error_deg']:.2f}")
    balanced = at_balance(prefix, stats, decision["static_error_deg"])
    emit(f"{prefix}_drift_deg", f"{decision['drift_deg']:.3f}")
    emit(f"{prefix}_spread_deg", f"{decision['spread_deg']:.3f}")
    emit(f"{prefix}_cycles_per_reference", f"{decision['cycles_per_reference']:.4f}")
    minutes(prefix, stats)
    return int(decision["locked"] and balanced)


def settle_after_step(stats, count=LAST_CYCLES):
    """Lock decisions over the last count cycles before the step and the last count cycles of the
    record after it, and the phase error at every reference edge of the run. The record is cut to
    the run's record, so that a run made longer for lo_ctrl's lock is judged as before."""
    before = stats["ref"][stats["ref"] < stats["step"]]
    after = stats["ref"][stats["ref"] > stats["step"]][:stats.get("record", SETTLE_RECORD)]
    if before.size < count + 2 or after.size < count + 2:
        raise MeasureError(f"{before.size} reference edges before the step and {after.size} after it, "
                           f"the decision needs {count + 2} each")
    first = decide(before, stats["fb"], stats["osc"], RATIO, count=count)
    last = decide(after, stats["fb"], stats["osc"], RATIO, count=count)
    times, errors, _ = phase_errors(stats["ref"], stats["fb"])
    return first, last, times, errors


def save_phase(path, stats):
    """Phase error at each reference edge of a run, for the lock transient plot."""
    times, errors, _ = phase_errors(stats["ref"], stats["fb"])
    np.savetxt(path, np.column_stack([times, errors]), header="time_s phase_error_deg")


def logic_code(wave, prefix, bits, at, level):
    """A code that lo_ctrl drives out bit by bit, read at time at."""
    return sum(int(np.interp(at, wave["time"], wave[f"{prefix}{bit}"]) > level) << bit for bit in range(bits))


def logic_lock(stats):
    """lo_ctrl's lock output in the settling run: whether it rose after cp_en and stayed high to the
    run's end, its first rise from cp_en, and the band and trim codes then."""
    wave = stats["wave"]
    level = 0.5 * np.max(wave["cp_en"])
    if not level > 0:
        raise MeasureError("cp_en never rose in the settling run")
    rises = crossings(wave["time"], wave["lock"], level, "rise")
    rises = rises[rises > stats["start"]]
    held = bool(rises.size) and wave["lock"][-1] > level
    at = rises[0] if rises.size else wave["time"][-1]
    return dict(lock=int(held), time=float(rises[0] - stats["start"]) if rises.size else None,
                band=logic_code(wave, "band", 3, at, level), trim=logic_code(wave, "trim", 5, at, level))


def report_settling(prefix, stats, folder):
    first, last, _, _ = settle_after_step(stats)
    stats["static_deg"] = first["static_error_deg"]
    save_phase(folder / f"{prefix}_phase.txt", stats)
    note = short_of_lock_count(stats)
    emit(f"{prefix}_locked_before_step", first["locked"], ", ".join(first["failed"]) or note)
    emit(f"{prefix}_locked_after_step", last["locked"], ", ".join(last["failed"]) or note)
    emit(f"{prefix}_static_error_deg", f"{first['static_error_deg']:.2f}")
    balanced = at_balance(prefix, stats, first["static_error_deg"])
    emit(f"{prefix}_drift_deg", f"{last['drift_deg']:.3f}")
    emit(f"{prefix}_cycles_per_reference", f"{last['cycles_per_reference']:.4f}")
    if "lock" in stats["wave"]:
        lock = logic_lock(stats)
        emit("lo_ctrl_lock", lock["lock"], None if lock["lock"] else note)
        emit("lo_ctrl_lock_time_us", "none" if lock["time"] is None else f"{lock['time'] * 1e6:.4f}",
             "from cp_en")
        emit("lo_ctrl_band", lock["band"], "at the lock, or at the run's end without it")
        emit("lo_ctrl_trim", lock["trim"])
    minutes(prefix, stats)
    return int(first["locked"] and last["locked"] and balanced)


# MODEL AGAINST TRANSISTORS

def settle_error_pct(run_time, model_time):
    """The model's settle time against the run's, in percent of the run's."""
    if not run_time > 0:
        raise MeasureError(f"the run's settle time {run_time:.4g} s gives no base for the comparison")
    return 100 * abs(model_time - run_time) / run_time


def agreement(run, model, cycles=SETTLE_RECORD):
    """Both responses to the step judged alike over records of cycles reference edges.

    run and model hold the phase error at each reference edge (times, errors) and the step's time.
    """
    responses = {name: step_settling(record["times"], record["errors"], record["step_time"], cycles,
                                     band_deg=SETTLE_BAND_DEG)
                 for name, record in (("run", run), ("model", model))}
    error = settle_error_pct(responses["run"]["settle_time"], responses["model"]["settle_time"])
    return responses, error


def averaged_agreement(run, model, cycles=SETTLE_RECORD, average=AVERAGE_CYCLES):
    """First zero crossing and overshoot of both responses after an average over average cycles,
    and their differences: the crossing in percent of the run's, the overshoot in degrees."""
    responses = {name: averaged_settling(record["times"], record["errors"], record["step_time"], cycles, average,
                                         band_deg=SETTLE_BAND_DEG)
                 for name, record in (("run", run), ("model", model))}
    crossing = crossing_difference_pct(responses["run"]["zero_crossing_cycle"],
                                       responses["model"]["zero_crossing_cycle"])
    overshoot = abs(responses["model"]["overshoot_deg"] - responses["run"]["overshoot_deg"])
    return responses, crossing, overshoot


def report_agreement(prefix, stats, corner, fit, filter_elements, step_deg):
    """The run's and the model's response to the same step, judged alike. Every pfd, pump and filter
    parameter of the model comes from the block benches run at the corner in this bench, none from the
    run that it is compared with."""
    period = 1 / F_REF
    before = stats["ref"][stats["ref"] < stats["step"]]
    reset = pfd_reset(stats["wave"], before[-10:], corner.vddl / 2, period)
    times, errors, _ = phase_errors(stats["ref"], stats["fb"])
    emit(f"{prefix}_pfd_reset_ps", f"{reset * 1e12:.1f}", "the run's own, not given to the model")

    params = loop_params(corner, fit, filter_elements)
    emit("model_pfd_reset_ps", f"{params.pfd_reset * 1e12:.1f}")
    emit("model_detector_gain_ua", f"{params.detector_gain() * 1e6:.1f}", "Q(phi) slope at the static offset")
    cycles = stats.get("record", SETTLE_RECORD)
    model = model_settle(params, fit["band"], fit["kvco"], fit["vlock"], step_deg, after=max(1500, cycles + 10))
    run = dict(times=times, errors=errors, step_time=stats["step"])
    responses, error = agreement(run, model, cycles)
    note = f"{cycles} reference cycles after the step, {SETTLE_BAND_DEG} degree band about the static error"
    for name, label in (("run", "transistor"), ("model", "model")):
        response = responses[name]
        crossing = response["zero_crossing_cycle"]
        emit(f"{label}_settle_time_us", f"{response['settle_time'] * 1e6:.4f}",
             f"{prefix} run, {note}" if name == "run" else None)
        emit(f"{label}_step_static_error_deg", f"{response['static_error_deg']:.3f}")
        emit(f"{label}_zero_crossing_cycle", "none" if crossing is None else f"{crossing:.2f}")
        emit(f"{label}_overshoot_deg", f"{response['overshoot_deg']:.3f}")
        emit(f"{label}_end_drift_deg", f"{response['drift_after_deg']:.3f}")
    emit("settle_error_pct", f"{error:.1f}")

    averaged, crossing, overshoot = averaged_agreement(run, model, cycles)
    for name, label in (("run", "transistor"), ("model", "model")):
        emit(f"{label}_zero_crossing_avg_cycle", f"{averaged[name]['zero_crossing_cycle']:.2f}",
             f"{AVERAGE_CYCLES}-cycle moving average" if name == "run" else None)
        emit(f"{label}_overshoot_avg_deg", f"{averaged[name]['overshoot_deg']:.3f}")
    emit("zero_crossing_diff_pct", f"{crossing:.1f}")
    emit("overshoot_diff_deg", f"{overshoot:.3f}")
    return error
