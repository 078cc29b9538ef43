"""Net pump charge a reference cycle against the phase error, from the pump_charge bench."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from measure.detector import converter_delay, read_rows
from measure.charge import cycle_charges
from measure.wave import MeasureError, crossings, read_wrdata

REFERENCE = 350e6
PERIOD = 1 / REFERENCE
COLUMNS = ["ref", "fb", "up", "dn", "en", "out", "pump", "supply"]
LEAST_CURRENT = 10e-6
SETTLED_CHARGE = 1e-15
STEP_WINDOW = (400e-12, 900e-12)
ZERO_SKEW = 5e-12
SKEW_RANGE = (50e-12, 300e-12)
BIAS_RANGE = (20e-6, 100e-6)

# SCHEDULE OF EVERY HELD RUN
WARM_CYCLES = 8            # zero-skew cycles before cycle 0, which let cml2cmos's input coupling settle
UP_CYCLE = 3
DOWN_CYCLE = 5
SKEW_CYCLES = (8, 10, 12, 14)
ZERO_CYCLES = (7, 9, 11, 13, 15, 16, 17, 18, 19, 20, 21)
STEADY_CYCLES = (18, 19, 20, 21)   # three zero-skew cycles after the last skew
HELD_CYCLES = 22

# SCHEDULE OF THE RUN AT VMID
QUIET_AFTER = 23
COUNTED = 10


# CYCLES

def schedule_edges(time, ref, level):
    """ref's rising edges from cycle 0 of the schedule on, after the warm-up."""
    edges = crossings(time, ref, level, "rise")
    if edges.size <= WARM_CYCLES:
        raise MeasureError(f"expected {WARM_CYCLES} warm-up cycles and the schedule, found {edges.size} ref edges")
    return edges[WARM_CYCLES:]


def cycle_skews(time, ref, fb, level, ref_edges):
    """Delay of fb's rising edge after each ref edge, nan where no fb edge lies within half a period."""
    fb_edges = crossings(time, fb, level, "rise")
    skews = []
    for edge in ref_edges:
        near = fb_edges[np.abs(fb_edges - edge) < PERIOD / 2]
        skews.append(near[0] - edge if near.size else math.nan)
    return np.array(skews)


def step_current(time, drive, current, level, after):
    """Mean current over the step window after the first rising drive edge past after."""
    edges = crossings(time, drive, level, "rise")
    edges = edges[edges >= after]
    if edges.size == 0:
        raise MeasureError(f"no switch edge after {after * 1e9:.3f} ns for a step current")
    start, stop = edges[0] + STEP_WINDOW[0], edges[0] + STEP_WINDOW[1]
    if stop > time[-1]:
        raise MeasureError("step window lies past the end of the record")
    grid = np.linspace(start, stop, 201)
    return float(np.mean(np.interp(grid, time, current)))


# FIGURES

def gain_errors(skews, charges, next_charges, steady, up, down):
    """|Q + Q_next - 2 Q_steady - Icp t| / (Icp |t|) in percent, with the up current for a late fb
    and the down current for an early one."""
    skews = np.asarray(skews, dtype=float)
    charges = np.asarray(charges, dtype=float)
    next_charges = np.asarray(next_charges, dtype=float)
    if skews.shape != charges.shape or skews.shape != next_charges.shape or skews.size == 0:
        raise MeasureError("need one charge and one next charge for every skew")
    if not math.isfinite(steady):
        raise MeasureError("the steady zero-skew charge is not finite")
    if up < LEAST_CURRENT:
        raise MeasureError(f"up current {up * 1e6:.2f} uA, the pump is dead or reversed")
    if down < LEAST_CURRENT:
        raise MeasureError(f"down current {down * 1e6:.2f} uA, the pump is dead or reversed")
    if np.any(np.abs(skews) < ZERO_SKEW):
        raise MeasureError("a gain cycle has no skew")
    expected = np.where(skews > 0, up, down) * skews
    return 100 * np.abs(charges + next_charges - 2 * steady - expected) / np.abs(expected)


def steady_charge(charges):
    """Mean net charge of the zero-skew cycles that follow only zero-skew cycles."""
    charges = np.asarray(charges, dtype=float)
    if charges.size == 0:
        raise MeasureError("no steady cycles")
    if not np.all(np.isfinite(charges)):
        raise MeasureError("a steady cycle's charge is not finite")
    return float(np.mean(charges))


def settling_cycles(charges, steady=0.0, limit=SETTLED_CHARGE):
    """Cycles before the charge stays within the limit of the steady charge to the end; all of them
    if it never does."""
    charges = np.abs(np.asarray(charges, dtype=float) - steady)
    if charges.size == 0:
        raise MeasureError("no cycles to count")
    over = np.nonzero(~(charges < limit))[0]
    return int(over[-1] + 1) if over.size else 0


def worst(values):
    values = [float(value) for value in values]
    if not values:
        raise MeasureError("no values to pick the worst from")
    if not all(math.isfinite(value) for value in values):
        raise MeasureError("a value is not finite")
    return max(values)


# HELD RUNS

def held_cycles(wave, level):
    """Pump currents, steady zero-skew charge and gain errors of the held cycles of a run."""
    time, pump = wave["time"], wave["pump"]
    ref_edges = schedule_edges(time, wave["ref"], level)
    if ref_edges.size < HELD_CYCLES:
        raise MeasureError(f"expected {HELD_CYCLES} reference cycles, found {ref_edges.size}")
    ref_edges = ref_edges[:HELD_CYCLES]
    skews = cycle_skews(time, wave["ref"], wave["fb"], level, ref_edges)

    for cycle in ZERO_CYCLES:
        if not abs(skews[cycle]) < ZERO_SKEW:
            raise MeasureError(f"cycle {cycle} should have zero skew, found {skews[cycle] * 1e12:.1f} ps")
    for cycle in SKEW_CYCLES:
        if not SKEW_RANGE[0] < abs(skews[cycle]) < SKEW_RANGE[1]:
            raise MeasureError(f"cycle {cycle} has a skew of {skews[cycle] * 1e12:.1f} ps, outside the schedule")

    up = step_current(time, wave["up"], pump, level, ref_edges[UP_CYCLE] - PERIOD / 4)
    down = step_current(time, wave["dn"], pump, level, ref_edges[DOWN_CYCLE] - 3 * PERIOD / 4)
    if up <= 0 or down >= 0:
        raise MeasureError(f"pump currents of the wrong sign (up {up * 1e6:.2f} uA, down {down * 1e6:.2f} uA)")

    steady = steady_charge(cycle_charges(time, pump, ref_edges[list(STEADY_CYCLES)], PERIOD))
    skewed = list(SKEW_CYCLES)
    charges = cycle_charges(time, pump, ref_edges[skewed], PERIOD)
    next_charges = cycle_charges(time, pump, ref_edges[[cycle + 1 for cycle in skewed]], PERIOD)
    errors = gain_errors(skews[skewed], charges, next_charges, steady, up, -down)
    return dict(up=up, down=down, errors=errors, steady=steady, skews=skews[skewed], charges=charges,
                next_charges=next_charges)


def recovery(wave, level, steady):
    """Cycles until the zero-skew charge settles to the steady charge after the dn-only state and
    after en rises."""
    time, pump = wave["time"], wave["pump"]
    ref_edges = schedule_edges(time, wave["ref"], level)
    if ref_edges.size < QUIET_AFTER + 2:
        raise MeasureError("the run at vmid is too short for the dn-only state")
    gap = ref_edges[QUIET_AFTER + 1] - ref_edges[QUIET_AFTER]
    if gap < 50 * PERIOD:
        raise MeasureError(f"ref did not stop after cycle {QUIET_AFTER} (next edge after {gap * 1e9:.2f} ns)")
    dn_level = np.interp(ref_edges[QUIET_AFTER + 1] - PERIOD / 4, time, wave["dn"])
    if dn_level < level:
        raise MeasureError("dn was not on at the end of the dn-only state")
    after_down = ref_edges[QUIET_AFTER + 2:QUIET_AFTER + 2 + COUNTED]

    rises = crossings(time, wave["en"], level, "rise")
    falls = crossings(time, wave["en"], level, "fall")
    if falls.size != 1 or rises.size != 1 or rises[0] <= falls[0]:
        raise MeasureError("expected en to fall once and then rise once")
    after_enable = ref_edges[ref_edges - PERIOD / 4 >= rises[0]][:COUNTED]
    if after_down.size < COUNTED or after_enable.size < COUNTED:
        raise MeasureError(f"expected {COUNTED} cycles after the dn-only state and after en rises")

    counts = []
    for edges in (after_down, after_enable):
        skews = cycle_skews(time, wave["ref"], wave["fb"], level, edges)
        if not np.all(np.abs(skews) < ZERO_SKEW):
            raise MeasureError("the cycles of a recovery count must have zero skew")
        counts.append(settling_cycles(cycle_charges(time, pump, edges, PERIOD), steady))
    return counts[0], counts[1]


def supply_power(wave, level, supply):
    """Mean power of the pump over its last two held cycles."""
    time = wave["time"]
    ref_edges = schedule_edges(time, wave["ref"], level)
    start, stop = ref_edges[HELD_CYCLES - 2] - PERIOD / 4, ref_edges[HELD_CYCLES - 2] + 7 * PERIOD / 4
    grid = np.linspace(start, stop, 401)
    return supply * float(np.mean(np.interp(grid, time, wave["supply"])))


# WHOLE BENCH

def bias_currents(folder):
    """The bias block's currents into the pump and cml2cmos at the corner, from the first run."""
    rows = read_rows(Path(folder) / "bias.txt", 2)
    if rows.shape[0] != 1:
        raise MeasureError("expected one row of bias currents")
    currents = rows[0]
    for name, current in zip(("pump", "cml2cmos"), currents):
        if not BIAS_RANGE[0] < current < BIAS_RANGE[1]:
            raise MeasureError(f"bias current into {name} of {current * 1e6:.2f} uA, the operating point failed")
    return currents


def evaluate(folder):
    folder = Path(folder)
    held = read_rows(folder / "held.txt", 2)
    if held.shape[0] != 3 or sorted(held[:, 0]) != [0, 1, 2]:
        raise MeasureError("expected three held runs, numbered 0 to 2")
    cp_bias, c2c_bias = bias_currents(folder)
    figures = {"fb_delay_ps": converter_delay(folder) * 1e12, "cp_bias_ua": cp_bias * 1e6,
               "c2c_bias_ua": c2c_bias * 1e6}

    errors, offsets = [], []
    for name, (index, vctrl) in zip(("low", "mid", "high"), held[np.argsort(held[:, 1])]):
        wave = read_wrdata(folder / f"charge{int(index)}.dat", COLUMNS)
        supply = float(np.max(wave["ref"]))
        if supply < 0.5:
            raise MeasureError(f"ref never rises in held run {int(index)}")
        level = supply / 2
        found = held_cycles(wave, level)
        figures[f"icp_up_{name}_ua"] = found["up"] * 1e6
        figures[f"icp_down_{name}_ua"] = -found["down"] * 1e6
        figures[f"gain_error_{name}_pct"] = worst(found["errors"])
        figures[f"offset_{name}_fc"] = found["steady"] * 1e15
        errors.append(figures[f"gain_error_{name}_pct"])
        offsets.append(abs(figures[f"offset_{name}_fc"]))
        if index == 0:
            down_count, enable_count = recovery(wave, level, found["steady"])
            figures["power_uw"] = supply_power(wave, level, supply) * 1e6

    figures["charge_gain_error_pct"] = worst(errors)
    figures["charge_offset_fc"] = worst(offsets)
    figures["recovery_down_cycles"] = down_count
    figures["recovery_enable_cycles"] = enable_count
    figures["recovery_cycles"] = max(down_count, enable_count)
    return figures


def main(argv):
    try:
        folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
        figures = evaluate(folder)
    except MeasureError as exc:
        print(f"pump_charge: {exc}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
