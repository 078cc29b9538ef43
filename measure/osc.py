import math

import numpy as np

from measure.wave import MeasureError, crossings, frequency

BOLTZMANN_OVER_CHARGE = 8.617333e-5
CONDUCTION_DROP_DECADES = 1.0
WAVE_NAMES = ["tp", "tn", "base_p", "base_n", "tail", "vbias"]


def thermal_voltage(temp_c):
    if not math.isfinite(temp_c) or temp_c < -273.15:
        raise MeasureError(f"temperature {temp_c!r} C is not physical")
    return BOLTZMANN_OVER_CHARGE * (temp_c + 273.15)


def settled(wave, start):
    """Slice of every waveform from time start on."""
    for name in ["time"] + WAVE_NAMES:
        if name not in wave:
            raise MeasureError(f"waveform has no {name}")
    keep = wave["time"] >= start
    if np.count_nonzero(keep) < 20:
        raise MeasureError(f"fewer than 20 points after {start} s")
    return {name: np.asarray(values)[keep] for name, values in wave.items()}


def tank_frequency(wave, start):
    """Frequency of v(tp) - v(tn) from rising zero crossings after start."""
    return frequency(wave["time"], np.asarray(wave["tp"]) - np.asarray(wave["tn"]), 0.0, start)


def amplitude(wave, start):
    """Collector amplitude of one side, half the peak-to-peak of the wider side."""
    part = settled(wave, start)
    return max(np.ptp(part["tp"]), np.ptp(part["tn"])) / 2


def amplitude_least(wave, start):
    """Collector amplitude of the narrower side, half its peak-to-peak."""
    part = settled(wave, start)
    return float(min(np.ptp(part["tp"]), np.ptp(part["tn"])) / 2)


def base_current_least(wave, start, resistance, coupling, cycles=3):
    """Least mean base current of either core device over the last whole cycles of the run.

    The device takes its base current through the base resistor from vbias and through the coupling
    capacitor from the opposite collector. The last cycles stand for the steady state, because the
    junction charge still moves in the first nanoseconds of a run. Avalanche at the collector would
    turn the mean negative.
    """
    if not resistance > 0 or not coupling > 0:
        raise MeasureError(f"base resistance {resistance!r} or coupling {coupling!r} is not positive")
    part = settled(wave, start)
    time = part["time"]
    edges = crossings(time, part["tp"] - part["tn"], 0.0, "rise")
    if edges.size < cycles + 1:
        raise MeasureError(f"fewer than {cycles} whole cycles after {start} s")
    edges = edges[-cycles - 1:]
    least = math.inf
    for base, collector in (("base_p", "tn"), ("base_n", "tp")):
        current = (part["vbias"] - part[base]) / resistance
        charge = np.concatenate([[0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)])
        charge = charge + coupling * (part[collector] - part[base])
        at_edges = np.interp(edges, time, charge)
        least = min(least, float((at_edges[-1] - at_edges[0]) / (edges[-1] - edges[0])))
    return least


def base_collector_peak(wave, start):
    """Largest base-collector voltage of either core device."""
    part = settled(wave, start)
    return float(max(np.max(part["base_p"] - part["tp"]), np.max(part["base_n"] - part["tn"])))


def collector_emitter_peak(wave, start):
    """Largest collector-emitter voltage of either core device."""
    part = settled(wave, start)
    return float(max(np.max(part["tp"] - part["tail"]), np.max(part["tn"] - part["tail"])))


def coupling_ratio(wave, start):
    """Base swing over the swing of the collector that drives it (base_p from tn, base_n from tp)."""
    part = settled(wave, start)
    drive = (np.ptp(part["tn"]) + np.ptp(part["tp"])) / 2
    if drive <= 0:
        raise MeasureError("the tank does not swing")
    return float((np.ptp(part["base_p"]) + np.ptp(part["base_n"])) / 2 / drive)


def conduction_half_angle(wave, start, temp_c):
    """Half conduction angle in radians, taken where VBE is within one decade of its peak current."""
    part = settled(wave, start)
    drop = CONDUCTION_DROP_DECADES * math.log(10) * thermal_voltage(temp_c)
    shares = []
    for base in ("base_p", "base_n"):
        vbe = part[base] - part["tail"]
        level = np.max(vbe) - drop
        rises = crossings(part["time"], vbe, level, "rise")
        falls = crossings(part["time"], vbe, level, "fall")
        if rises.size < 2:
            raise MeasureError(f"{base} conducts fewer than two times after {start} s")
        above = 0.0
        for begin, end in zip(rises[:-1], rises[1:]):
            ends = falls[(falls > begin) & (falls < end)]
            if ends.size != 1:
                raise MeasureError(f"{base} does not conduct once a cycle")
            above += ends[0] - begin
        shares.append(above / (rises[-1] - rises[0]))
    return float(math.pi * np.mean(shares))


def drive_from_half_angle(half_angle):
    """Normalised drive x = k A / VT of an exponential device that conducts over the given half angle."""
    if not 0 < half_angle < math.pi:
        raise MeasureError(f"half conduction angle {half_angle!r} rad is outside (0, pi)")
    return CONDUCTION_DROP_DECADES * math.log(10) / (1 - math.cos(half_angle))


def bessel_ratio(x):
    """I1(x) / I0(x) from their power series."""
    if x <= 0:
        raise MeasureError(f"drive {x!r} must be positive")
    half = x / 2
    term0, term1 = 1.0, half
    sum0, sum1 = term0, term1
    for order in range(1, 400):
        term0 *= half * half / (order * order)
        term1 *= half * half / (order * (order + 1))
        sum0 += term0
        sum1 += term1
        if term0 < 1e-17 * sum0 and term1 < 1e-17 * sum1:
            break
    return sum1 / sum0


def squegging_bound(tank_capacitance, coupling, drive):
    """Largest tail capacitance that keeps the amplitude of the HBT pair stable.

    Tank envelope and tail voltage, linearised around the operating point of an exponential pair,
    give a trace that stays negative while Ctail < 2 Ctank / (k (1 - 2 I1(x) / (x I0(x)))).
    Ctank is the capacitance of one side, k the base coupling ratio and x = k A / VT.
    """
    if tank_capacitance <= 0 or not 0 < coupling <= 1:
        raise MeasureError(f"tank capacitance {tank_capacitance!r} or coupling {coupling!r} out of range")
    shape = 1 - 2 * bessel_ratio(drive) / drive
    if shape <= 0:
        raise MeasureError(f"drive {drive!r} gives no bound")
    return 2 * tank_capacitance / (coupling * shape)


def tank_capacitance_per_side(freq, inductance):
    """Capacitance of one side to ground from the frequency and the differential inductance."""
    if freq <= 0 or inductance <= 0:
        raise MeasureError(f"frequency {freq!r} or inductance {inductance!r} not positive")
    return 2 / ((2 * math.pi * freq) ** 2 * inductance)


def band_overlaps(ranges):
    """Overlap of the bands of adjacent codes as a share of the narrower band, in percent.

    ranges lists (lowest, highest) frequency over the window for codes 0, 1, 2 and so on.
    """
    if len(ranges) < 2:
        raise MeasureError("need at least two bands for an overlap")
    overlaps = []
    for (low_a, high_a), (low_b, high_b) in zip(ranges[:-1], ranges[1:]):
        width = min(high_a - low_a, high_b - low_b)
        if width <= 0:
            raise MeasureError("a band has no width over the window")
        overlaps.append(100 * (min(high_a, high_b) - max(low_a, low_b)) / width)
    return overlaps


def trim_search(decisions, bits=5):
    """Code that a binary search picks from amp_hi at each trial, most significant bit first.

    decisions holds amp_hi as a share of vddl for each trial in order. A share under one half reads
    low, as at a logic input, and the highest code with amp_hi low is kept.
    """
    if len(decisions) != bits:
        raise MeasureError(f"expected {bits} amp_hi decisions, found {len(decisions)}")
    code = 0
    for step, level in enumerate(decisions):
        if not -0.05 <= level <= 1.05:
            raise MeasureError(f"amp_hi level {level!r} at step {step} is outside the supply")
        trial = code + (1 << (bits - 1 - step))
        if level < 0.5:
            code = trial
    return code


def gain_spread(voltages, freqs):
    """Local gains between adjacent control voltages over their mean, as (least, largest)."""
    voltages = np.asarray(voltages, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if voltages.size < 3 or voltages.shape != freqs.shape or np.any(np.diff(voltages) <= 0):
        raise MeasureError("need three or more rising control voltages with a frequency each")
    local = np.diff(freqs) / np.diff(voltages)
    mean = (freqs[-1] - freqs[0]) / (voltages[-1] - voltages[0])
    if mean == 0:
        raise MeasureError("the band does not tune")
    return float(np.min(local / mean)), float(np.max(local / mean))


def tracking_walk(code, levels):
    """Code that lo_ctrl's tracking holds at the end of one temperature step.

    code is carried in from the step before and levels holds amp_hi as a share of vddl at each
    decision in order. A share of one half or more reads high and lowers the code by one, and the
    walk ends at the first low share or at code 0, so only its last decision may leave it.
    """
    if not levels:
        raise MeasureError("a step without an amp_hi decision")
    for index, level in enumerate(levels):
        if not -0.05 <= level <= 1.05:
            raise MeasureError(f"amp_hi level {level!r} at decision {index} is outside the supply")
        moves = level >= 0.5 and code > 0
        if moves == (index == len(levels) - 1):
            raise MeasureError(f"the walk from code {code} does not end at decision {len(levels) - 1}")
        if moves:
            code -= 1
    return code


def sweep_worst(waves, start):
    """Largest base-collector voltage and narrowest amplitude a side over a set of runs."""
    if not waves:
        raise MeasureError("no runs to take the worst of")
    peak = max(base_collector_peak(wave, start) for wave in waves)
    least = min(amplitude_least(wave, start) for wave in waves)
    return peak, least
