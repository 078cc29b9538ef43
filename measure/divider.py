"""Division ratio and duty cycle of a divider from edge counts of its input and output."""

import numpy as np

from measure.wave import MeasureError, crossings

MINIMUM_PERIODS = 2
PERIOD_TOLERANCE = 0.3


def _rising(time, signal, level, skip, name):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if signal.size == 0 or signal.max() <= level or signal.min() >= level:
        raise MeasureError(f"{name}: never crosses {level} V")
    edges = crossings(time, signal, level, "rise")
    return edges[edges >= skip]


def division_ratio(time, clock, output, clock_level=0.0, output_level=0.0, skip=0.0):
    """Clock rising edges per output period, between the first and last output rising edge after skip.

    Every single output period must hold the same whole count, so a missed or
    extra edge anywhere fails instead of averaging away.
    """
    clock_edges = _rising(time, clock, clock_level, skip, "clock")
    output_edges = _rising(time, output, output_level, skip, "output")
    if output_edges.size < MINIMUM_PERIODS + 1:
        raise MeasureError(f"output: {output_edges.size} rising edges after {skip} s, "
                           f"need {MINIMUM_PERIODS + 1}")
    if clock_edges.size < 2 or clock_edges[0] > output_edges[0]:
        raise MeasureError("clock: no edge before the first output period")

    counts = np.diff(np.searchsorted(clock_edges, output_edges))
    if counts.min() != counts.max():
        raise MeasureError(f"output periods hold {counts.min()} to {counts.max()} clock edges")
    if counts[0] == 0:
        raise MeasureError("output runs faster than the clock")
    return float(counts[0])


def period_ratio(time, clock, output, clock_level=0.0, output_level=0.0, skip=0.0, tolerance=PERIOD_TOLERANCE):
    """Output periods in clock periods after skip, as one whole number.

    Each output period must lie within tolerance of the same whole number, so a
    slow drift of the output's delay passes while a missed or extra clock cycle fails.
    """
    clock_edges = _rising(time, clock, clock_level, skip, "clock")
    output_edges = _rising(time, output, output_level, skip, "output")
    if output_edges.size < MINIMUM_PERIODS + 1:
        raise MeasureError(f"output: {output_edges.size} rising edges after {skip} s, "
                           f"need {MINIMUM_PERIODS + 1}")
    if clock_edges.size < 3:
        raise MeasureError(f"clock: {clock_edges.size} rising edges after {skip} s")
    clock_period = np.median(np.diff(clock_edges))
    if clock_edges[0] > output_edges[0] or clock_edges[-1] < output_edges[-1] - clock_period:
        raise MeasureError("clock: does not run through the output periods")

    ratios = np.diff(output_edges) / clock_period
    whole = np.rint(ratios)
    if whole.min() != whole.max():
        raise MeasureError(f"output periods span {ratios.min():.3f} to {ratios.max():.3f} clock periods")
    if np.max(np.abs(ratios - whole)) > tolerance:
        raise MeasureError(f"output periods of {ratios.min():.3f} to {ratios.max():.3f} clock periods "
                           f"are not whole")
    if whole[0] == 0:
        raise MeasureError("output runs faster than the clock")
    return float(whole[0])


def duty_cycle(time, signal, level, skip=0.0):
    """Share of time above level over the whole periods between the first and last rising edge."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    rising = _rising(time, signal, level, skip, "signal")
    if rising.size < MINIMUM_PERIODS + 1:
        raise MeasureError(f"signal: {rising.size} rising edges after {skip} s, need {MINIMUM_PERIODS + 1}")
    periods = np.diff(rising)
    if np.ptp(periods) > 0.1 * np.median(periods):
        raise MeasureError(f"signal: periods range from {periods.min():.4e} to {periods.max():.4e} s")
    falling = crossings(time, signal, level, "fall")
    falling = falling[(falling > rising[0]) & (falling < rising[-1])]
    if falling.size != rising.size - 1:
        raise MeasureError(f"signal: {falling.size} falling edges in {rising.size - 1} periods")
    high = falling - rising[:-1]
    if np.any(high <= 0) or np.any(high >= periods):
        raise MeasureError("signal: rising and falling edges do not alternate")
    return float(high.sum() / (rising[-1] - rising[0]))


def input_capacitance(time, voltage, current, frequency, skip=0.0):
    """Capacitance of the fundamental of current over voltage, over whole cycles after skip."""
    time = np.asarray(time, dtype=float)
    cycles = int((time[-1] - skip) * frequency)
    if cycles < 10:
        raise MeasureError(f"only {cycles} cycles after {skip} s for the input capacitance")
    start = time[-1] - cycles / frequency
    grid = np.linspace(start, time[-1], cycles * 64, endpoint=False)
    phasor = np.exp(-2j * np.pi * frequency * grid)
    voltage_phasor = np.mean(np.interp(grid, time, voltage) * phasor)
    current_phasor = np.mean(np.interp(grid, time, current) * phasor)
    if abs(voltage_phasor) < 1e-3:
        raise MeasureError(f"input: no drive at {frequency:.4e} Hz")
    return float((current_phasor / voltage_phasor).imag / (2 * np.pi * frequency))


def silence_delay(time, clock, flag, level):
    """Time from the last clock crossing before the last fall of flag to that fall.

    A crossing that comes after the fall, as a settling input can give, does not
    count. The fall must come at least three clock intervals after that crossing,
    or the flag dropped while the clock still ran.
    """
    edges = crossings(time, clock, level, "both")
    falls = crossings(time, flag, level, "fall")
    if falls.size == 0:
        raise MeasureError("flag: no fall")
    before = edges[edges < falls[-1]]
    if before.size < 3:
        raise MeasureError("clock: fewer than three crossings before the flag falls")
    delay = falls[-1] - before[-1]
    interval = np.median(np.diff(before))
    if delay < 3 * interval:
        raise MeasureError(f"flag: falls {delay:.3e} s after a clock crossing, within three clock intervals")
    return float(delay)


def flag_minimum(time, clock, flag, level, start):
    """Lowest value of flag from start to the last clock crossing, while the clock still runs."""
    time = np.asarray(time, dtype=float)
    flag = np.asarray(flag, dtype=float)
    edges = crossings(time, clock, level, "both")
    edges = edges[edges >= start]
    if edges.size < 3:
        raise MeasureError(f"clock: fewer than three crossings after {start:.3e} s")
    inside = (time >= start) & (time <= edges[-1])
    return float(flag[inside].min())
