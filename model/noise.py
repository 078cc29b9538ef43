import argparse
import math
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from measure.wave import MeasureError
from model import block_noise, isf
from model.loop import RATIOS, LoopError, LoopParams, curve, holding_bands, lock_voltage, open_loop
from sim import ngspice

BAND_LOW = 1e4
BAND_HIGH = 1e8
GRID_POINTS = 400
REFERENCE_DBC = -145.0
LO_DIVIDE = 2
TRIM_CODES = 32
BOLTZMANN = isf.BOLTZMANN
ESTIMATE_NOTE = ("jitter is an estimate from simulated sensitivities (impulse sensitivity and pushing of the "
                 "oscillator, divider edge slopes) and .noise device noise, model, not random jitter of a run")
SOURCES = ("reference", "pfd_pump", "filter", "oscillator", "feedback_divider", "quad_divider", "bias")


class NoiseError(ValueError):
    pass


# INTEGRATION

def offset_grid(low=BAND_LOW, high=BAND_HIGH, points=GRID_POINTS):
    return np.logspace(math.log10(low), math.log10(high), points)


def integrate(f, density):
    """Trapezoid integral of a density over f, done on log f so that decades weigh alike."""
    f = np.asarray(f, dtype=float)
    density = np.asarray(density, dtype=float)
    if f.shape != density.shape or f.size < 2 or np.any(np.diff(f) <= 0):
        raise NoiseError("the integral needs increasing frequencies with one density each")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise NoiseError("a noise density is negative or not finite")
    x = np.log(f)
    y = density * f
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(x)))


def rms_jitter(f, phase_density, carrier):
    """RMS time jitter from the single-sided phase noise density S_phi = 2 L of a carrier."""
    return math.sqrt(integrate(f, phase_density)) / (2 * math.pi * carrier)


def ssb_dbc(phase_density):
    return 10 * np.log10(np.asarray(phase_density) / 2)


def log_interp(f, grid, density):
    """Density at f, interpolated on log-log axes and held flat beyond the grid."""
    grid = np.asarray(grid, dtype=float)
    density = np.maximum(np.asarray(density, dtype=float), 1e-300)
    return np.exp(np.interp(np.log(f), np.log(grid), np.log(density)))


# LOOP SHAPING

def shaping(open_loop_gain):
    """Closed-loop transfers from the loop gain G: G / (1 + G) for inputs at the phase detector
    (times N), 1 / (1 + G) for noise at the oscillator."""
    gain = np.asarray(open_loop_gain, dtype=complex)
    low_pass = np.abs(gain / (1 + gain)) ** 2
    high_pass = np.abs(1 / (1 + gain)) ** 2
    return low_pass, high_pass


# SOURCE SPECTRA

def reference_density(f, ratio, dbc=REFERENCE_DBC):
    """Oscillator phase density from a flat reference, before the loop."""
    return np.full_like(np.asarray(f, dtype=float), 2 * 10 ** (dbc / 10) * ratio ** 2)


def pump_density(current_density, gain, duty, ratio):
    """Oscillator phase density, before the loop, from the pump's current noise while it is on."""
    return (2 * math.pi / gain) ** 2 * duty * np.asarray(current_density) * ratio ** 2


def edge_jitter_density(f, sigma, edge_rate, carrier):
    """Phase density at carrier from white edge jitter sigma sampled at edge_rate."""
    return np.full_like(np.asarray(f, dtype=float), (2 * math.pi * carrier) ** 2 * 2 * sigma ** 2 / edge_rate)


def control_density(f, voltage_density, kvco):
    """Open-loop oscillator phase density from a noise voltage on vctrl."""
    f = np.asarray(f, dtype=float)
    return kvco ** 2 * np.asarray(voltage_density) / f ** 2


def filter_voltage_density(params, f, temp):
    """Thermal noise of R1 and R3 at vctrl, with the pump seen as an open circuit."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    kelvin = temp + 273.15
    z1, z2, z3 = 1 / (s * params.c1), 1 / (s * params.c2), 1 / (s * params.c3)
    branch3 = params.r3 + z3
    beside_r1 = 1 / (1 / z2 + 1 / branch3)
    from_r1 = beside_r1 / (beside_r1 + params.r1 + z1) * z3 / branch3
    beside_r3 = 1 / (1 / z2 + 1 / (params.r1 + z1))
    from_r3 = z3 / (beside_r3 + params.r3 + z3)
    return dict(r1=4 * BOLTZMANN * kelvin * params.r1 * np.abs(from_r1) ** 2,
                r3=4 * BOLTZMANN * kelvin * params.r3 * np.abs(from_r3) ** 2)


# OSCILLATOR

def white_density(f, sensitivity, carrier_density):
    """S_phi from white cyclostationary noise: the mean over the cycle of g^2 S, over (2 pi f)^2.

    g is the phase shift per coulomb at each phase and S the short-circuit noise current density
    into the tank at that phase. With g = Gamma / qmax this is twice the L of "A General Theory of
    Phase Noise in Electrical Oscillators" (IEEE Journal of Solid-State Circuits, 1998).
    """
    sensitivity = np.asarray(sensitivity, dtype=float)
    carrier_density = np.asarray(carrier_density, dtype=float)
    if sensitivity.shape != carrier_density.shape or sensitivity.size == 0:
        raise NoiseError("one sensitivity is needed for each bias point")
    return float(np.mean(sensitivity ** 2 * carrier_density)) / (2 * np.pi * np.asarray(f, dtype=float)) ** 2


def upconverted_density(f, sensitivity, densities):
    """S_phi from one device's low-frequency noise, through the mean of g alpha over the cycle.

    densities holds the device's current density at each bias point (rows) against f (columns).
    A device's noise keeps its sign over the cycle, so alpha is the square root of its density.
    """
    sensitivity = np.asarray(sensitivity, dtype=float)
    densities = np.asarray(densities, dtype=float)
    if densities.ndim != 2 or densities.shape[0] != sensitivity.size:
        raise NoiseError("one density row is needed for each bias point")
    effective = np.mean(sensitivity[:, None] * np.sqrt(densities), axis=0)
    return effective ** 2 / (2 * np.pi * np.asarray(f, dtype=float)) ** 2


def pushing_density(f, gain, density):
    """S_phi from a slow noise on an input with frequency sensitivity gain (Hz per unit)."""
    return gain ** 2 * np.asarray(density) / np.asarray(f, dtype=float) ** 2


@dataclass
class LockPoint:
    ratio: int
    band: int
    vctrl: float
    kvco: float
    frequency: float
    trim: int
    shift: float = 0.0          # vctrl moved from the fitted curve to the kept trim


def lock_point(params, ratio, temp):
    """The band that holds N times the reference nearest mid-window, and the trim that the logic
    would keep there at this temperature."""
    bands = holding_bands(params, ratio)
    if not bands:
        raise NoiseError(f"no band holds {ratio * params.f_ref / 1e9:.4f} GHz over the window")
    middle = 0.5 * (params.window[0] + params.window[1])
    voltages = {band: lock_voltage(params, band, ratio) for band in bands}
    band = min(bands, key=lambda code: abs(voltages[code] - middle))
    vctrl = voltages[band]
    entry = params.amplitude.get(band)
    if entry is None:
        raise NoiseError(f"no amplitude entry for band {band}")
    threshold = entry["trim"] + entry["slope"] * (temp - 27.0)
    trim = int(min(max(math.ceil(threshold) - 1, 0), TRIM_CODES - 1))
    kvco = float(curve(params, band).gain(vctrl))
    if not kvco > 0:
        raise NoiseError(f"band {band} has no positive gain at {vctrl:.3f} V")
    return LockPoint(ratio=ratio, band=band, vctrl=vctrl, kvco=kvco, frequency=ratio * params.f_ref, trim=trim)


def oscillator_densities(f, measured, kvco):
    """Free-running phase density of the oscillator and of the bias it takes, on the offsets f."""
    sensitivity = isf.fourier_eval(measured["isf"]["coefficients"], measured["isf"]["grid"])
    frozen = measured["frozen"]
    groups = sorted({name for point in frozen["carrier"] for name in point})
    oscillator = np.zeros_like(f)
    parts = {}
    for name in groups:
        carrier = np.array([point.get(name, np.zeros(1))[0] for point in frozen["carrier"]])
        parts[name] = white_density(f, sensitivity, carrier)
        oscillator = oscillator + parts[name]

    slow_devices = sorted({device for point in frozen["low_devices"] for device in point})
    for device in slow_devices:
        rows = np.array([log_interp(f, frozen["frequency"], point[device]) for point in frozen["low_devices"]])
        part = upconverted_density(f, sensitivity, rows)
        group = isf.group_of(device)
        parts[group] = parts.get(group, 0) + part
        oscillator = oscillator + part

    # SLOW INPUTS THROUGH THE PUSHING GAINS
    # The tail capacitor carries the tail's slow noise from one conduction pulse to the next, which
    # the held bias points cannot show, so the tail, vbias and the varactor taps go through the
    # pushing measured on the running oscillator instead.
    slow, push = measured["slow"], measured["push"]
    taps = sorted(name for name in slow if name.startswith("tap"))
    if not taps:
        raise NoiseError("the slow noise run holds no varactor tap")
    tap_mean = {group: np.mean([slow[name].get(group, np.zeros_like(slow["frequency"])) for name in taps], axis=0)
                for group in ("varactor bias", "bias block")}
    routes = [
        (slow["tail"], push["tail"], "tail DAC", "tail DAC"),
        (slow["tail"], push["tail"], "bias block", "bias at the tail"),
        (slow["vbias"], push["vbias"], "bias block", "bias at vbias"),
        (tap_mean, kvco, "varactor bias", "varactor bias"),
        (tap_mean, kvco, "bias block", "bias at the varactor taps"),
    ]
    bias = np.zeros_like(f)
    for spectra, gain, group, name in routes:
        if group not in spectra:
            raise NoiseError(f"the slow noise run holds no {group} noise for {name}")
        part = pushing_density(f, gain, log_interp(f, slow["frequency"], spectra[group]))
        parts[name] = parts.get(name, 0) + part
        if name.startswith("bias"):
            bias = bias + part
        else:
            oscillator = oscillator + part
    return oscillator, bias, parts


# MEASUREMENTS AT THE CORNER

def measure_oscillator(corner, setting, folder):
    folder = Path(folder)
    measured = {"push": isf.run_push(corner, setting, folder / "push")}
    measured["isf"] = isf.run_isf(corner, setting, folder / "isf", measured["push"]["frequency"])
    measured["frozen"] = isf.run_frozen(corner, setting, measured["isf"], folder / "frozen")
    measured["slow"] = isf.run_slow(corner, setting, measured["isf"]["tail_mean"], folder / "slow")
    return measured


def settle_lock(params, point, measured_frequency):
    """The lock point moved by the frequency offset that the oscillator shows at its own trim.

    The band curves are fitted at one trim code, and the trim that the logic keeps runs the
    oscillator at another amplitude and so at another frequency. The curve is shifted by the offset
    measured at the fitted lock voltage, and vctrl and the gain are taken where the shifted curve
    reaches N times the reference, inside the window.
    """
    band_curve = curve(params, point.band)
    offset = measured_frequency - point.frequency
    try:
        vctrl = band_curve.voltage_for(point.frequency - offset)
    except LoopError:
        vctrl = params.window[0] if offset > 0 else params.window[1]
    vctrl = float(min(max(vctrl, params.window[0]), params.window[1]))
    return replace(point, vctrl=vctrl, kvco=float(band_curve.gain(vctrl)), shift=vctrl - point.vctrl)


def oscillator_setting(point, levels):
    return isf.Setting(band=point.band, trim=point.trim, vctrl=point.vctrl, frequency=point.frequency, **levels)


def measure_ratio(corner, params, ratio, levels, folder):
    folder = Path(folder)
    fitted = lock_point(params, ratio, corner.temp)
    located = isf.run_frequency(corner, oscillator_setting(fitted, levels), folder / "locate")
    point = settle_lock(params, fitted, located)
    setting = oscillator_setting(point, levels)
    measured = measure_oscillator(corner, setting, folder / "oscillator")
    amplitude = measured["isf"]["amplitude"]
    code = params.notes.get("cp_code")
    code = block_noise.pump_code(params.icp) if code is None else int(code)
    measured["pump"] = block_noise.pump_noise(corner, code, point.vctrl, folder / "pump")
    measured["feedback"] = block_noise.feedback_jitter(corner, ratio, point.frequency, amplitude,
                                                       folder / "feedback")
    measured["lo"] = block_noise.lo_jitter(corner, point.frequency, amplitude, folder / "lo")
    return point, measured


# SPECTRA AT THE LO

def lo_spectra(params, point, measured, temp, f=None):
    """Phase density of every source at the oscillator, shaped by the loop, on the offsets f.

    The LO after the divide-by-2 keeps the oscillator's time jitter, so every density stays
    referred to the oscillator, and quad_div2 and lo_buf add their own edge jitter after the loop.
    """
    f = offset_grid() if f is None else np.asarray(f, dtype=float)
    at_ratio = params.with_ratio(point.ratio)
    gain = at_ratio.detector_gain(point.vctrl)
    low_pass, high_pass = shaping(open_loop(at_ratio, point.kvco, f, gain))

    oscillator, bias, parts = oscillator_densities(f, measured, point.kvco)
    pump_frequency, pump_current = measured["pump"]
    duty = params.pfd_reset * params.f_ref
    filter_noise = filter_voltage_density(params, f, temp)
    feedback_sigma, _ = measured["feedback"]
    lo_sigma, _ = measured["lo"]
    lo_frequency = point.frequency / LO_DIVIDE

    spectra = {
        "reference": reference_density(f, point.ratio) * low_pass,
        "pfd_pump": pump_density(log_interp(f, pump_frequency, pump_current), gain, duty, point.ratio)
        * low_pass,
        "filter": control_density(f, filter_noise["r1"] + filter_noise["r3"], point.kvco) * high_pass,
        "oscillator": oscillator * high_pass,
        "feedback_divider": edge_jitter_density(f, feedback_sigma, params.f_ref, point.frequency) * low_pass,
        "quad_divider": edge_jitter_density(f, lo_sigma, lo_frequency, point.frequency),
        "bias": bias * high_pass,
    }
    return f, spectra, {name: part * high_pass for name, part in parts.items()}


def breakdown(f, spectra, carrier):
    by_source = {name: rms_jitter(f, density, carrier) * 1e15 for name, density in spectra.items()}
    total = rms_jitter(f, sum(spectra.values()), carrier)
    return total, by_source


# ESTIMATE

def measure_ratios(corner, folder, params):
    """The runs of the estimate at both ratios: the lock points, the oscillator's sensitivities and
    device noise there, the pump's noise and the dividers' edges.

    They take from params only the band curves, the window and the amplitude trims (and the pump
    code), so the model bench can start them before its detector curve is in.
    """
    folder = Path(folder) / "jitter"
    try:
        levels = isf.bias_levels(corner, folder / "bias")
        # The two ratios' runs share nothing but the bias levels, so they go side by side, each in its
        # own folder and each run on one thread.
        with ThreadPoolExecutor(max_workers=len(RATIOS)) as pool:
            jobs = {ratio: pool.submit(measure_ratio, corner, params, ratio, levels, folder / f"n{ratio}")
                    for ratio in RATIOS}
            return {ratio: job.result() for ratio, job in jobs.items()}
    except (MeasureError, LoopError) as error:
        raise NoiseError(f"jitter estimate at {corner.name}: {error}") from error


def jitter(corner, folder, params, measured_ratios=None):
    """RMS jitter at the LO from 10 kHz to 100 MHz, the worse of N = 30 and 31.

    An estimate from simulated sensitivities (impulse sensitivity and pushing of the oscillator,
    edge slopes of the dividers) and the device noise of .noise runs at the corner. ngspice devices
    are silent in transient, so no run here measures random jitter directly. measured_ratios, from
    measure_ratios on the same corner and bands, saves running them again.
    """
    if measured_ratios is None:
        measured_ratios = measure_ratios(corner, folder, params)
    results = {}
    try:
        for ratio in RATIOS:
            point, measured = measured_ratios[ratio]
            f, spectra, parts = lo_spectra(params, point, measured, corner.temp)
            total, by_source = breakdown(f, spectra, point.frequency)
            results[ratio] = dict(point=point, measured=measured, jitter_ps=total * 1e12, by_source=by_source,
                                  parts={name: rms_jitter(f, density, point.frequency) * 1e15
                                         for name, density in parts.items()})
    except (MeasureError, LoopError) as error:
        raise NoiseError(f"jitter estimate at {corner.name}: {error}") from error
    worst = worst_ratio({ratio: result["jitter_ps"] for ratio, result in results.items()})
    return dict(jitter_ps=results[worst]["jitter_ps"], by_source=results[worst]["by_source"], ratio=worst,
                results=results)


def worst_ratio(jitters):
    if not jitters:
        raise NoiseError("no ratio was estimated")
    for ratio, value in jitters.items():
        if not (isinstance(value, float) and math.isfinite(value) and value > 0):
            raise NoiseError(f"jitter at N = {ratio} is {value!r}")
    return max(jitters, key=lambda ratio: jitters[ratio])


# STANDALONE RUN

def estimate_ratio(corner, params, ratio, folder):
    """One ratio alone, for the plot: the spectra at the oscillator and their breakdown."""
    folder = Path(folder)
    levels = isf.bias_levels(corner, folder / "bias")
    point, measured = measure_ratio(corner, params, ratio, levels, folder / f"n{ratio}")
    f, spectra, parts = lo_spectra(params, point, measured, corner.temp)
    return point, f, spectra, parts


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.noise",
                                     description="Jitter estimate at the LO at one corner from fitted loop parameters.")
    parser.add_argument("--params", required=True, help="LoopParams JSON of the corner")
    parser.add_argument("--corner", help="corner name; without it the signoff corner variables are read")
    parser.add_argument("--folder", help="run folder, default build/jitter/CORNER")
    options = parser.parse_args(arguments)
    try:
        corner = ngspice.corner_named(options.corner) if options.corner else ngspice.corner_from_env()
        params = LoopParams.from_json(Path(options.params))
        folder = Path(options.folder or ngspice.ROOT / "build" / "jitter" / corner.name)
        began = child_seconds()
        result = jitter(corner, folder, params)
    except (ngspice.SimulationError, NoiseError, LoopError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    print(f"note = {ESTIMATE_NOTE}")
    print(f"jitter_ps = {result['jitter_ps']:.4f}")
    print(f"jitter_worst_ratio = {result['ratio']}")
    for ratio, entry in sorted(result["results"].items()):
        point = entry["point"]
        print(f"jitter_n{ratio}_ps = {entry['jitter_ps']:.4f}")
        print(f"lock_n{ratio} = band {point.band}, vctrl {point.vctrl:.3f} V, kvco {point.kvco / 1e6:.0f} MHz/V, "
              f"trim {point.trim}")
        print(f"lock_n{ratio}_vctrl_shift_v = {point.shift:.3f}")
        for name in SOURCES:
            print(f"jitter_n{ratio}_{name}_fs = {entry['by_source'][name]:.1f}")
        for name, value in sorted(entry["parts"].items()):
            print(f"jitter_n{ratio}_part_{name.replace(' ', '_')}_fs = {value:.1f}")
        measured_isf = entry["measured"]["isf"]
        print(f"isf_n{ratio}_frequency_ghz = {measured_isf['frequency'] / 1e9:.4f}")
        print(f"isf_n{ratio}_amplitude_mv = {measured_isf['amplitude'] * 1e3:.0f}")
        print(f"isf_n{ratio}_fit_residual_fs = {measured_isf['residual'] * 1e15:.2f}")
        push = entry["measured"]["push"]
        print(f"pushing_n{ratio}_tail_mhz_per_ma = {push['tail'] / 1e9:.2f}")
        print(f"pushing_n{ratio}_vbias_mhz_per_v = {push['vbias'] / 1e6:.1f}")
    print(f"cpu_seconds = {child_seconds() - began:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
