"""Static phase error, pump currents and phase detector timing from the detector bench."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from measure.charge import cycle_charges, pulse_width
from measure.wave import MeasureError, crossings, frequency, read_wrdata

REFERENCE = 350e6
PERIOD = 1 / REFERENCE
RATIO = 31
SETTLE = 0.6e-9
HELD_COLUMNS = ["ref", "fb", "up", "upb", "dn", "dnb", "far", "clr", "pump"]
LONE_WINDOW = (300e-12, 550e-12)

# SCHEDULE OF THE HELD RUN AT VMID
# Cycles count from the first reference edge after the warm-up.
WARM_CYCLES = 8
DOWN_CYCLE = 0
UP_CYCLE = 1
BALANCE_CYCLES = range(2, 19)
ZERO_CYCLE = 10
FAR_CYCLES = range(19, 28)
LONE_CYCLE = 28
GAIN_SPAN_DEG = 10.0
NEAR_SPAN_DEG = 2.0
LOCK_CYCLES = 3


def read_rows(path, columns):
    """Rows of a whitespace table with a header line, as floats."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or len(lines[0]) != columns:
        raise MeasureError(f"{path}: expected a header of {columns} names")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != columns:
            raise MeasureError(f"{path}:{number}: expected {columns} values, found {len(fields)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as exc:
            raise MeasureError(f"{path}:{number}: not a number ({exc})") from exc
        if not all(math.isfinite(value) and abs(value) < 1e20 for value in values):
            raise MeasureError(f"{path}:{number}: value out of range, a measure failed")
        rows.append(values)
    if not rows:
        raise MeasureError(f"{path}: no rows")
    return np.array(rows)


# PULSES AND CYCLES

def mismatch_pct(up, down):
    return 200.0 * (up - down) / (up + down)


def worst(values):
    """The value of largest magnitude, sign kept."""
    values = list(values)
    if not values:
        raise MeasureError("no values to pick the worst from")
    return max(values, key=abs)


def cycle_edges(time, ref, fb, level, cycles, warm=WARM_CYCLES):
    """Rising ref edge of each cycle after the warm-up and the fb edge within half a period of it, or nan."""
    ref_edges = crossings(time, ref, level, "rise")
    if ref_edges.size < warm + cycles:
        raise MeasureError(f"expected {warm} warm-up and {cycles} reference cycles, found {ref_edges.size} in all")
    ref_edges = ref_edges[warm:]
    fb_edges = crossings(time, fb, level, "rise")
    pairs = []
    for edge in ref_edges[:cycles]:
        near = fb_edges[np.abs(fb_edges - edge) < PERIOD / 2]
        pairs.append((edge, near[0] if near.size else math.nan))
    return np.array(pairs)


def window_mean(time, signal, start, stop):
    """Mean of a signal over a window, which must lie inside the record."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start * 1e9:.3f} to {stop * 1e9:.3f} ns lies outside the record")
    grid = np.linspace(start, stop, 201)
    return float(np.mean(np.interp(grid, time, signal)))


def lone_current(time, drive, current, level, after):
    """Pump current averaged over the lone window after the first rising drive edge past after."""
    edges = crossings(time, drive, level, "rise")
    edges = edges[edges >= after]
    if edges.size == 0:
        raise MeasureError("no switch edge for a lone current")
    return window_mean(time, current, edges[0] + LONE_WINDOW[0], edges[0] + LONE_WINDOW[1])


def skew_charges(time, pump, edges, cycles, name):
    """fb against ref and the net charge of each cycle named, from a reference edge a quarter period
    before to three quarters after; name says which cycles in the error of a missing fb edge."""
    rows = []
    for cycle in cycles:
        ref_edge, fb_edge = edges[cycle]
        if math.isnan(fb_edge):
            raise MeasureError(f"no fb edge in {name} {cycle}")
        charge = cycle_charges(time, pump, ref_edge, PERIOD)[0]
        rows.append((fb_edge - ref_edge, charge))
    return np.array(rows)


def lock_figures(lock):
    """The lock point's figures, from lock_point's result."""
    return dict(lock_band=lock["band"], lock_vctrl_v=lock["vlock"], vco_low_ghz=lock["f_low"] / 1e9,
                vco_high_ghz=lock["f_high"] / 1e9, kvco_mhz_per_v=lock["kvco"] / 1e6)


def balance_skew(rows):
    """Skew at which the charge of one cycle changes sign, linear between the bracketing pair."""
    rows = rows[np.argsort(rows[:, 0])]
    for (skew0, charge0), (skew1, charge1) in zip(rows[:-1], rows[1:]):
        if charge0 * charge1 <= 0 and charge0 != charge1:
            return float(skew0 - charge0 * (skew1 - skew0) / (charge1 - charge0))
    raise MeasureError("the charge does not change sign over the balance cycles")


def detector_gain(rows, icp, centre, span_deg=GAIN_SPAN_DEG):
    """Slope of charge against skew over a pump current, 1 without a dead zone.

    The slope is the least-squares line through the charge, linear between measured skews, on an
    even grid from span_deg below centre to span_deg above it, so every part of the span weighs the
    same however the cycles fall. The measured skews must reach both ends.
    """
    if icp <= 0:
        raise MeasureError("pump current must be positive")
    rows = np.asarray(rows, dtype=float)
    if rows.ndim != 2 or rows.shape[0] < 2 or rows.shape[1] != 2:
        raise MeasureError("need rows of skew and charge for the detector gain")
    rows = rows[np.argsort(rows[:, 0])]
    if np.any(np.diff(rows[:, 0]) <= 0):
        raise MeasureError("the skews of the detector gain must differ")
    span = span_deg / 360.0 * PERIOD
    low, high = centre - span, centre + span
    if rows[0, 0] > low or rows[-1, 0] < high:
        raise MeasureError(f"skews of {rows[0, 0] * 1e12:.1f} to {rows[-1, 0] * 1e12:.1f} ps do not span "
                           f"{low * 1e12:.1f} to {high * 1e12:.1f} ps")
    grid = np.linspace(low, high, 161)
    slope = np.polyfit(grid, np.interp(grid, rows[:, 0], rows[:, 1]), 1)[0]
    return float(slope / icp)


def far_threshold(widths, flagged):
    """Width between the longest pulse that left far low and the shortest that set it."""
    widths = np.asarray(widths, dtype=float)
    flagged = np.asarray(flagged, dtype=bool)
    if widths.shape != flagged.shape or widths.size == 0:
        raise MeasureError("need one far result for every pulse width")
    if not flagged.any():
        raise MeasureError(f"far never set, the threshold lies above {widths.max() * 1e12:.0f} ps")
    if flagged.all():
        raise MeasureError(f"far set at every width, the threshold lies below {widths.min() * 1e12:.0f} ps")
    longest_clear = widths[~flagged].max()
    shortest_set = widths[flagged].min()
    if longest_clear >= shortest_set:
        raise MeasureError(f"far is not monotonic in the width ({longest_clear * 1e12:.0f} ps left it low, "
                           f"{shortest_set * 1e12:.0f} ps set it)")
    return float((longest_clear + shortest_set) / 2), float(shortest_set - longest_clear)


# OSCILLATOR AT THE LOCK POINT

def lock_point(folder, target=RATIO * REFERENCE):
    """Band, lock voltage and local gain of the oscillator at the target frequency."""
    search = read_rows(folder / "search.txt", 2)
    if np.any(search[:, 1] <= 0):
        raise MeasureError("a frequency measure of the band search failed")
    tune = read_rows(folder / "tune.txt", 5)
    band, low, high, window_low, window_high = tune[0]
    if high <= low:
        raise MeasureError(f"tuning voltages out of order ({low} V, {high} V)")
    nearest = search[np.argmin(np.abs(search[:, 1] - target)), 0]
    if band != nearest:
        raise MeasureError(f"the gain was taken in band {band:.0f}, but band {nearest:.0f} lies nearest the target")
    frequencies = []
    for name in ("oscillator_low.dat", "oscillator_high.dat"):
        wave = read_wrdata(folder / name, ["tp", "tn"])
        frequencies.append(frequency(wave["time"], wave["tp"] - wave["tn"], 0.0, SETTLE))
    kvco = (frequencies[1] - frequencies[0]) / (high - low)
    if kvco <= 0:
        raise MeasureError(f"oscillator gain {kvco / 1e6:.1f} MHz/V is not positive")
    vlock = low + (target - frequencies[0]) / kvco
    if not window_low <= vlock <= window_high:
        raise MeasureError(f"band {band:.0f} reaches {target / 1e9:.3f} GHz only at {vlock:.3f} V, "
                           f"outside the window of {window_low:.2f} to {window_high:.2f} V")
    if not low - (high - low) <= vlock <= high + (high - low):
        raise MeasureError(f"lock voltage {vlock:.3f} V lies far from the gain's pair {low:.3f} to {high:.3f} V")
    return dict(band=int(band), vlock=vlock, f_low=frequencies[0], f_high=frequencies[1], kvco=kvco)


# HELD RUNS

def held_run(folder, index):
    return read_wrdata(folder / f"held{index}.dat", HELD_COLUMNS)


def pump_currents(wave, level):
    """Leakage at the operating point and the lone down and up currents of cycles 0 and 1."""
    time, pump = wave["time"], wave["pump"]
    edges = cycle_edges(time, wave["ref"], wave["fb"], level, 2)
    down = lone_current(time, wave["dn"], pump, level, edges[DOWN_CYCLE, 0] - PERIOD / 2)
    up = lone_current(time, wave["up"], pump, level, edges[UP_CYCLE, 0] - PERIOD / 4)
    return float(pump[0]), up, down


def timing(wave, level):
    """Balance, detector gain, widths at zero phase and far threshold from the run at vmid."""
    time, pump = wave["time"], wave["pump"]
    edges = cycle_edges(time, wave["ref"], wave["fb"], level, LONE_CYCLE + 1)
    figures = {}

    rows = skew_charges(time, pump, edges, BALANCE_CYCLES, "balance cycle")
    figures["balance"] = balance_skew(rows)
    figures["gain_rows"] = rows

    ref_edge = edges[ZERO_CYCLE, 0]
    start, stop = ref_edge - PERIOD / 4, ref_edge + PERIOD / 2
    for name, polarity in (("up", "high"), ("upb", "low"), ("dn", "high"), ("dnb", "low")):
        figures[f"{name}_reset"] = pulse_width(time, wave[name], level, start, stop, polarity)

    clr_rises = crossings(time, wave["clr"], level, "rise")
    far_rises = crossings(time, wave["far"], level, "rise")
    widths, flagged = [], []
    for cycle in FAR_CYCLES:
        ref_edge = edges[cycle, 0]
        if np.interp(ref_edge, time, wave["far"]) > level:
            raise MeasureError(f"far still set at the start of cycle {cycle}, clr did not clear it")
        clear = clr_rises[clr_rises > ref_edge]
        if clear.size == 0:
            raise MeasureError(f"no clr pulse in cycle {cycle}")
        widths.append(pulse_width(time, wave["up"], level, ref_edge - PERIOD / 4, ref_edge + PERIOD / 2))
        flagged.append(bool(np.any((far_rises > ref_edge) & (far_rises < clear[0]))))
    figures["far_threshold"], figures["far_step"] = far_threshold(widths, flagged)

    # cycle 18 has no fb edge, so up stays on through its clr pulse
    ref_edge = edges[LONE_CYCLE, 0]
    clear = clr_rises[clr_rises > ref_edge]
    release = crossings(time, wave["clr"], level, "fall")
    release = release[release > ref_edge]
    if clear.size == 0 or release.size == 0 or release[0] >= time[-1]:
        raise MeasureError("no whole clr pulse in the cycle without an fb edge")
    if np.interp(clear[0], time, wave["far"]) < level:
        raise MeasureError("far did not set while up stayed on")
    if np.interp((clear[0] + release[0]) / 2, time, wave["far"]) > level:
        raise MeasureError("far stayed high while clr was high")
    if wave["far"][-1] < level:
        raise MeasureError("far did not set again after clr fell with up still on")
    return figures


def balance_from_folder(folder):
    folder = Path(folder)
    wave = held_run(folder, 0)
    level = float(np.max(wave["ref"])) / 2
    return timing(wave, level)["balance"]


def converter_delay(folder):
    """Delay from ref to fb at zero source skew that the deck measured, in seconds."""
    path = Path(folder) / "advance.txt"
    if not path.exists():
        raise MeasureError(f"{path}: no such file")
    try:
        delay = float(path.read_text().split()[0])
    except (IndexError, ValueError) as exc:
        raise MeasureError(f"{path}: not a delay ({exc})") from exc
    if not 0 < delay < PERIOD / 2:
        raise MeasureError(f"fb delay {delay * 1e12:.1f} ps lies outside 0 to half a period, a measure failed")
    return delay


def lock_cycles(time, ref, fb, pump, level, cycles=LOCK_CYCLES):
    """Skew and net charge of each of the last whole reference cycles of the lock run."""
    ref_edges = crossings(time, ref, level, "rise")
    fb_edges = crossings(time, fb, level, "rise")
    whole = ref_edges[(ref_edges - PERIOD / 4 >= time[0]) & (ref_edges + 3 * PERIOD / 4 <= time[-1])]
    if whole.size < cycles:
        raise MeasureError(f"only {whole.size} whole reference cycles in the lock run, need {cycles}")
    rows = []
    for edge in whole[-cycles:]:
        near = fb_edges[np.abs(fb_edges - edge) < PERIOD / 2]
        if near.size == 0:
            raise MeasureError("no fb edge within half a period of a ref edge in the lock run")
        rows.append((near[0] - edge, cycle_charges(time, pump, edge, PERIOD)[0]))
    return np.array(rows)


def static_offset(rows, slope):
    """Skew at which the pump's net charge a cycle is zero, from the lock run's cycles and the
    detector's slope (A): the mean skew less the mean charge over the slope."""
    if slope <= 0:
        raise MeasureError("the detector's slope must be positive")
    rows = np.asarray(rows, dtype=float)
    if rows.ndim != 2 or rows.shape[0] < 1 or rows.shape[1] != 2:
        raise MeasureError("need rows of skew and charge for the static offset")
    return float(np.mean(rows[:, 0]) - np.mean(rows[:, 1]) / slope)


# WHOLE BENCH

def evaluate(folder):
    folder = Path(folder)
    if (folder / "failed.txt").exists():
        raise MeasureError(f"{folder}: the deck reports a failed measure")
    held = read_rows(folder / "held.txt", 2)
    if held.shape[0] != 3 or sorted(held[:, 0]) != [0, 1, 2]:
        raise MeasureError("expected three held runs, numbered 0 to 2")
    figures = {}

    mismatches, leakages = [], []
    for index, vctrl in held[np.argsort(held[:, 1])]:
        wave = held_run(folder, int(index))
        supply = float(np.max(wave["ref"]))
        if supply < 0.5:
            raise MeasureError(f"ref never rises in held run {int(index)}")
        leakage, up, down = pump_currents(wave, supply / 2)
        if up <= 0 or down >= 0:
            raise MeasureError(f"pump currents of the wrong sign at vctrl {vctrl} V (up {up:.3g} A, down {down:.3g} A)")
        mismatches.append(mismatch_pct(up, -down))
        leakages.append(leakage)
        if index == 0:
            figures["icp_up_ua"] = up * 1e6
            figures["icp_down_ua"] = -down * 1e6
            found = timing(wave, supply / 2)
    for name, value in zip(("low", "mid", "high"), mismatches):
        figures[f"mismatch_{name}_pct"] = value
    figures["mismatch_worst_pct"] = worst(mismatches)
    figures["leakage_worst_na"] = worst(leakages) * 1e9

    icp = (figures["icp_up_ua"] + figures["icp_down_ua"]) / 2 * 1e-6
    figures["balance_skew_ps"] = found["balance"] * 1e12
    figures["detector_gain"] = detector_gain(found["gain_rows"], icp, found["balance"])
    figures["detector_gain_near"] = detector_gain(found["gain_rows"], icp, found["balance"], NEAR_SPAN_DEG)
    figures["fb_delay_ps"] = converter_delay(folder) * 1e12
    for name in ("up", "upb", "dn", "dnb"):
        figures[f"{name}_reset_ps"] = found[f"{name}_reset"] * 1e12
    figures["pfd_reset_ps"] = max(found[f"{name}_reset"] for name in ("up", "upb", "dn", "dnb")) * 1e12
    figures["far_threshold_ps"] = found["far_threshold"] * 1e12
    figures["far_step_ps"] = found["far_step"] * 1e12
    figures["far_ratio"] = figures["far_threshold_ps"] / figures["pfd_reset_ps"]

    wave = read_wrdata(folder / "ripple.dat", ["vctrl", "ref", "fb", "pump", "up", "dn"])
    time = wave["time"]
    supply = float(np.max(wave["ref"]))
    if supply < 0.5:
        raise MeasureError("ref never rises in the ripple run")
    last = time[-1] - 3 / REFERENCE
    rows = lock_cycles(time, wave["ref"], wave["fb"], wave["pump"], supply / 2)
    figures["lock_skew_ps"] = float(np.mean(rows[:, 0])) * 1e12
    figures["lock_charge_fc"] = float(np.mean(rows[:, 1])) * 1e15
    delay = static_offset(rows, figures["detector_gain"] * icp)
    figures["static_phase_ps"] = delay * 1e12
    figures["static_phase_deg"] = delay * REFERENCE * 360
    figures["up_pulse_ps"] = pulse_width(time, wave["up"], supply / 2, last) * 1e12
    figures["dn_pulse_ps"] = pulse_width(time, wave["dn"], supply / 2, last) * 1e12

    figures.update(lock_figures(lock_point(folder)))
    return figures


def main(argv):
    try:
        if len(argv) > 1 and argv[1] == "--balance":
            if len(argv) != 3:
                raise MeasureError("--balance takes one folder")
            balance = f"{balance_from_folder(argv[2]):.6g}"
            vlock = f"{lock_point(Path(argv[2]))['vlock']:.5f}"
            (Path(argv[2]) / "balance.txt").write_text(balance + "\n")
            (Path(argv[2]) / "vlock.txt").write_text(vlock + "\n")
            print(f"balance = {balance}")
            print(f"vlock = {vlock}")
            return 0
        folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
        figures = evaluate(folder)
    except MeasureError as exc:
        print(f"detector: {exc}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
