import math
import re
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from measure.wave import MeasureError, crossings, read_wrdata
from sim import ngspice

STEPS_PER_CYCLE = 200
FREQUENCY_STEPS_PER_CYCLE = 50
WARM_UP_CYCLES = 40
KICKS = 20
KICK_SPACING = 8            # cycles from one kick to the next
KICK_SETTLE = 4             # cycles left out of the fit after each kick
KICK_CHARGE = 4e-15         # about 2% of C A on one side
DRIFT_DEGREE = 6
HARMONICS = 4
PHASES = 12
MAX_PHASE_GAP = 1.2         # rad, for a fit of four harmonics
PUSH_TAIL = 100e-6
PUSH_VBIAS = 0.01
PUSH_CYCLES = 45
PUSH_WINDOW = 12            # cycles at the end of the pushing run
NOISE_GRID = (1e4, 1e8, 4)  # start, stop, points a decade
BOLTZMANN = 1.380649e-23

OSCILLATOR_CELLS = ["vco", "coil_pi", "peakdet", "quad_div2"]
TANK_LOADS = ngspice.ROOT / "benches" / "tank_loads.sp"
WAVE_NAMES = ["tp", "tn", "base_p", "base_n", "tail"]


@dataclass(frozen=True)
class Setting:
    band: int
    trim: int
    vctrl: float
    frequency: float        # expected, from the loop fit
    vbias: float
    vvar: float
    vthr: float


# DECK PARTS

def bits(name, code, width):
    return "\n".join(f"V{name}{bit} {name}{bit} 0 {{vddl * {(code >> bit) & 1}}}" for bit in range(width))


def controls(setting, levels=True):
    lines = [
        "Vdd vdd 0 {vdd}",
        "Vddl vddl 0 {vddl}",
        "Ven en 0 {vddl}",
        f"Vctrl vctrl 0 {setting.vctrl:.6f}",
        bits("band", setting.band, 3),
        bits("trim", setting.trim, 5),
    ]
    if levels:
        lines += [f"Vvar vvar 0 {setting.vvar:.6f}", f"Vthr vthr 0 {setting.vthr:.6f}"]
    return "\n".join(lines)


def oscillator(suffix="", vbias="vbias", ibias=None):
    """One vco on its coil with the tank loads, fed from 50 uA bench sources unless ibias is given."""
    s = suffix
    lines = [
        f"Xcoil{s} tp{s} tn{s} vdd 0 coil_pi",
        f"Xosc{s} tp{s} tn{s} vctrl vvar band0 band1 band2 trim0 trim1 trim2 trim3 trim4 "
        f"{ibias or 'ibias' + s} {vbias} vdd vddl 0 vco",
        f"Xload{s} tp{s} tn{s} vthr {vbias} en amp_hi{s} ibias_pd{s} ibias_qd{s} vdd vddl 0 tank_loads",
        f"Ipd{s} vdd ibias_pd{s} 50u",
        f"Iqd{s} vdd ibias_qd{s} 50u",
    ]
    if ibias is None:
        lines.append(f"Ibias{s} vdd ibias{s} 50u")
    return "\n".join(lines)


def preamble(title, corner, extra_cells=()):
    return "\n".join([
        title,
        ngspice.header(corner),
        ngspice.cells(OSCILLATOR_CELLS + list(extra_cells)),
        f'.include "{TANK_LOADS}"',
    ])


def start_kick(suffix=""):
    return f"Istart{suffix} tn{suffix} tp{suffix} pulse(0 3m 0 10p 10p 30p 1)"


# BIAS LEVELS

def bias_levels(corner, folder):
    deck = "\n".join([
        "bias levels for the oscillator runs",
        ngspice.header(corner),
        ngspice.cells(["bias"]),
        "Vdd vdd 0 {vdd}",
        "Vddl vddl 0 {vddl}",
        "Ven en 0 {vddl}",
        "Xbias en ibias_vco ibias_pd ibias_qd ibias_bufi ibias_bufq ibias_ps1 ibias_ps2 ibias_ps3 ibias_ps4",
        "+ ibias_c2c ibias_cp ibias_vcm vbias vvar vmid vthr vdd vddl 0 bias",
        "Vload ibias_vco load 0",
        "XMload load load 0 0 sg13_lv_nmos w=16u l=0.5u ng=4",
        ".control",
        "set num_threads=1",
        "op",
        "let levels = vector(4)",
        "let levels[0] = v(vbias)",
        "let levels[1] = v(vvar)",
        "let levels[2] = v(vthr)",
        "let levels[3] = i(Vload)",
        "print levels > levels.txt",
        ".endc",
        ".end",
    ])
    ngspice.run(deck, folder=folder, name="bias_levels")
    values = read_print(Path(folder) / "levels.txt", 4)
    if not 20e-6 < values[3] < 100e-6:
        raise MeasureError(f"bias block gives {values[3] * 1e6:.1f} uA to the vco, it has not started")
    return dict(vbias=values[0], vvar=values[1], vthr=values[2])


def read_print(path, count):
    """Values of a vector printed with ngspice's print into a file."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path}: ngspice wrote no values")
    values = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0].isdigit():
            values.append(float(fields[1]))
    if len(values) != count:
        raise MeasureError(f"{path}: expected {count} values, found {len(values)}")
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"{path}: non-finite value")
    return values


# IMPULSE SENSITIVITY RUN

def kick_times(period, kicks=KICKS):
    """Kick centres, spread over the cycle by a fraction of a period from one kick to the next."""
    start = WARM_UP_CYCLES * period
    return np.array([start + (k * KICK_SPACING + (k + 0.5) / kicks) * period for k in range(kicks)])


def kick_source(times, charge, width):
    points = ["0 0"]
    for centre in times:
        points += [f"{centre - width:.6e} 0", f"{centre:.6e} {charge / width:.6e}", f"{centre + width:.6e} 0"]
    return "Ikick tn tp pwl(" + " ".join(points) + ")"


def isf_deck(corner, setting):
    period = 1 / setting.frequency
    step = period / STEPS_PER_CYCLE
    times = kick_times(period)
    stop = times[-1] + (KICK_SPACING + 1) * period
    deck = "\n".join([
        preamble("oscillator impulse sensitivity from charge kicks", corner),
        controls(setting),
        f"Vbias vbias 0 {setting.vbias:.6f}",
        oscillator(),
        start_kick(),
        kick_source(times, KICK_CHARGE, step),
        ".control",
        "set num_threads=1",
        f"tran {step:.6e} {stop:.6e} 0 {step:.6e}",
        "wrdata isf.dat v(tp) v(tn) v(xosc.base_p) v(xosc.base_n) v(xosc.tail)",
        ".endc",
        ".end",
    ])
    return deck, times


def legendre_columns(index, degree):
    x = (index - index.mean()) / max(np.ptp(index) / 2, 1)
    return np.polynomial.legendre.legvander(x, degree)


def phase_shifts(time, differential, times, charge):
    """Phase sensitivity to charge (rad/C) at each kick, against the drift of the unkicked oscillator.

    The rising crossings are fitted with a smooth drift plus one step per kick. The crossings just
    after each kick are left out, because the amplitude is still settling there.
    """
    edges = crossings(time, differential, 0.0, "rise")
    times = np.asarray(times, dtype=float)
    if edges.size < 10 or times.size == 0:
        raise MeasureError(f"only {edges.size} rising crossings, the oscillator did not run")
    period = float(np.median(np.diff(edges[edges.size // 2:])))
    first = times[0] - 0.5 * KICK_SPACING * period
    last = times[-1] + (KICK_SETTLE + 2) * period
    if edges[0] > first or edges[-1] < last:
        raise MeasureError("the run does not cover every kick with crossings on both sides")
    edges = edges[edges >= first]
    index = np.arange(edges.size, dtype=float)

    after = np.searchsorted(edges, times)
    if np.any(after < 1) or np.any(np.diff(after) <= KICK_SETTLE):
        raise MeasureError("kicks are too close together or before the first crossing")
    theta = 2 * np.pi * (times - edges[after - 1]) / (edges[after] - edges[after - 1])
    ordered = np.sort(theta % (2 * np.pi))
    gaps = np.diff(np.concatenate([ordered, ordered[:1] + 2 * np.pi]))
    if gaps.max() > MAX_PHASE_GAP:
        raise MeasureError(f"the kicks leave {gaps.max():.2f} rad of the cycle unsampled")

    steps = (index[:, None] >= after[None, :]).astype(float)
    keep = np.ones(edges.size, dtype=bool)
    for position in after:
        keep[position:position + KICK_SETTLE] = False
    matrix = np.hstack([legendre_columns(index, DRIFT_DEGREE), -steps])[keep]
    solution, *_ = np.linalg.lstsq(matrix, edges[keep], rcond=None)
    residual = edges[keep] - matrix @ solution
    advance = solution[DRIFT_DEGREE + 1:]
    shifts = 2 * np.pi * advance / period
    return dict(theta=theta % (2 * np.pi), sensitivity=shifts / charge, period=period,
                residual=float(np.sqrt(np.mean(residual ** 2))), advance=advance)


def fourier_fit(theta, values, harmonics=HARMONICS):
    theta = np.asarray(theta, dtype=float)
    values = np.asarray(values, dtype=float)
    if theta.size < 2 * harmonics + 2:
        raise MeasureError(f"{theta.size} samples cannot fit {harmonics} harmonics")
    matrix = fourier_columns(theta, harmonics)
    coefficients, *_ = np.linalg.lstsq(matrix, values, rcond=None)
    return coefficients


def fourier_columns(theta, harmonics):
    columns = [np.ones_like(theta)]
    for h in range(1, harmonics + 1):
        columns += [np.cos(h * theta), np.sin(h * theta)]
    return np.stack(columns, axis=1)


def fourier_eval(coefficients, theta):
    theta = np.asarray(theta, dtype=float)
    harmonics = (len(coefficients) - 1) // 2
    return fourier_columns(theta, harmonics) @ coefficients


def cycle_states(wave, period_start, period_end, phases=PHASES):
    """Node voltages at evenly spaced phases of one unkicked cycle, phase 0 at the rising crossing."""
    theta = 2 * np.pi * np.arange(phases) / phases
    when = period_start + (period_end - period_start) * theta / (2 * np.pi)
    states = {name: np.interp(when, wave["time"], wave[name]) for name in WAVE_NAMES}
    return theta, states


def trap_corrected(frequency, steps_per_cycle):
    """Frequency without the trap rule's lag, which lowers an LC oscillator by about (2 pi / n)^2 / 12."""
    return frequency * (1 + (2 * math.pi / steps_per_cycle) ** 2 / 12)


def run_isf(corner, setting, folder, frequency=None):
    """Kicks timed on frequency, the oscillator's own from a pushing run, so that their phases
    stay spread over the cycle."""
    if frequency is not None:
        setting = replace(setting, frequency=frequency)
    deck, times = isf_deck(corner, setting)
    ngspice.run(deck, folder=folder, name="isf")
    wave = read_wrdata(Path(folder) / "isf.dat", WAVE_NAMES)
    differential = wave["tp"] - wave["tn"]
    result = phase_shifts(wave["time"], differential, times, KICK_CHARGE)
    typical = np.median(np.abs(result["advance"]))
    if not typical > 0 or result["residual"] > 0.2 * typical:
        raise MeasureError(f"kick fit residual {result['residual'] * 1e15:.2f} fs against "
                           f"{typical * 1e15:.2f} fs steps, the phase shifts are not resolved")

    edges = crossings(wave["time"], differential, 0.0, "rise")
    before = edges[edges < times[0] - result["period"]]
    if before.size < 2:
        raise MeasureError("no whole unkicked cycle before the first kick")
    theta, states = cycle_states(wave, before[-2], before[-1])
    settled = wave["time"] >= before[-2] - 4 * result["period"]
    amplitude = 0.5 * (np.max(differential[settled]) - np.min(differential[settled])) / 2
    result.update(coefficients=fourier_fit(result["theta"], result["sensitivity"]),
                  grid=theta, states=states, amplitude=amplitude,
                  tail_mean=float(np.mean(wave["tail"][settled])),
                  frequency=1 / result["period"])
    return result


# PUSHING RUN

PUSH_CASES = {
    "base": ("vbias", ""),
    "tail": ("vbias", f"Ipush_tail xosc_tail.tail 0 {PUSH_TAIL:.6e}"),
    "vbias": ("vbias_up", ""),
}


def push_deck(corner, setting, cases=tuple(PUSH_CASES)):
    period = 1 / setting.frequency
    step = period / FREQUENCY_STEPS_PER_CYCLE
    stop = PUSH_CYCLES * period
    lines = [
        preamble("oscillator frequency pushing by tail current and vbias", corner),
        controls(setting),
        f"Vbias vbias 0 {setting.vbias:.6f}",
        f"Vbias_up vbias_up 0 {setting.vbias + PUSH_VBIAS:.6f}",
    ]
    for case in cases:
        vbias, probe = PUSH_CASES[case]
        lines += [oscillator(f"_{case}", vbias=vbias), start_kick(f"_{case}"), probe]
    lines += [
        ".control",
        "set num_threads=1",
        f"tran {step:.6e} {stop:.6e} 0 {step:.6e}",
        "wrdata push.dat " + " ".join(f"v(tp_{case}) v(tn_{case})" for case in cases),
        ".endc",
        ".end",
    ]
    return "\n".join(lines), stop - PUSH_WINDOW * period


def window_frequency(time, differential, start):
    edges = crossings(time, differential, 0.0, "rise")
    edges = edges[edges >= start]
    if edges.size < 4:
        raise MeasureError(f"only {edges.size} crossings in the pushing window")
    return (edges.size - 1) / (edges[-1] - edges[0])


def run_frequencies(corner, setting, folder, cases):
    deck, start = push_deck(corner, setting, cases)
    ngspice.run(deck, folder=folder, name="push")
    names = [f"{side}_{case}" for case in cases for side in ("tp", "tn")]
    wave = read_wrdata(Path(folder) / "push.dat", names)
    return {case: window_frequency(wave["time"], wave[f"tp_{case}"] - wave[f"tn_{case}"], start) for case in cases}


def run_frequency(corner, setting, folder):
    """The oscillator's own frequency at this setting, without the trap rule's lag."""
    frequency = run_frequencies(corner, setting, folder, ("base",))["base"]
    return trap_corrected(frequency, FREQUENCY_STEPS_PER_CYCLE)


def run_push(corner, setting, folder):
    """Frequency change per ampere of tail current and per volt of vbias, against an unpushed twin.

    The twins share the time step and the start-up, so the trap error and the slow settling of the
    bias cancel in the difference.
    """
    frequency = run_frequencies(corner, setting, folder, tuple(PUSH_CASES))
    return dict(tail=(frequency["tail"] - frequency["base"]) / PUSH_TAIL,
                vbias=(frequency["vbias"] - frequency["base"]) / PUSH_VBIAS,
                frequency=trap_corrected(frequency["base"], FREQUENCY_STEPS_PER_CYCLE))


# NOISE AT THE BIAS POINTS OF THE CYCLE

def noise_grid():
    start, stop, per_decade = NOISE_GRID
    return f"dec {per_decade} {start:.6e} {stop:.6e}"


def frozen_deck(corner, setting, states, frequency):
    """Tank held at each phase's voltages, bases and tail forced there through large inductors.

    The inductors fix the operating point and leave those nodes free for the noise, which is the
    short-circuit current into the tank, taken as half the difference of the two sides.
    """
    first = {name: states[name][0] for name in WAVE_NAMES}
    lines = [
        preamble("oscillator noise at the bias points of one cycle", corner),
        controls(setting),
        f"Vbias vbias 0 {setting.vbias:.6f}",
        oscillator(),
        f"Vhold_p tp 0 dc {first['tp']:.6f} ac 1",
        f"Vhold_n tn 0 dc {first['tn']:.6f}",
        f"Vforce_bp force_bp 0 {first['base_p']:.6f}",
        "Lforce_bp force_bp xosc.base_p 1k",
        f"Vforce_bn force_bn 0 {first['base_n']:.6f}",
        "Lforce_bn force_bn xosc.base_n 1k",
        f"Vforce_tail force_tail 0 {first['tail']:.6f}",
        "Lforce_tail force_tail xosc.tail 1k",
        "Hdiff hdiff 0 poly(2) Vhold_p Vhold_n 0 0.5 -0.5",
        ".control",
        "set num_threads=1",
        "set filetype=ascii",
    ]
    analysis = 0
    for j in range(len(states["tp"])):
        lines += [
            f"alter Vhold_p dc = {states['tp'][j]:.6f}",
            f"alter Vhold_n dc = {states['tn'][j]:.6f}",
            f"alter Vforce_bp dc = {states['base_p'][j]:.6f}",
            f"alter Vforce_bn dc = {states['base_n'][j]:.6f}",
            f"alter Vforce_tail dc = {states['tail'][j]:.6f}",
            f"noise v(hdiff) Vhold_p {noise_grid()} 1",
            f"setplot noise{2 * analysis + 1}",
            f"write frozen_low_{j}.raw",
            f"noise v(hdiff) Vhold_p lin 2 {frequency:.6e} {1.01 * frequency:.6e} 1",
            f"setplot noise{2 * analysis + 3}",
            f"write frozen_carrier_{j}.raw",
        ]
        analysis += 2
    lines += [".endc", ".end"]
    return "\n".join(lines)


def slow_deck(corner, setting, tail_voltage):
    """Tail current, vbias and varactor tap noise with the bias block in place, tank at rest."""
    lines = [
        preamble("oscillator bias and tail noise", corner, ["bias"]),
        controls(setting, levels=False),
        "Xbias en ibias_vco spare_pd spare_qd spare_bufi spare_bufq spare_ps1 spare_ps2 spare_ps3 spare_ps4",
        "+ spare_c2c spare_cp spare_vcm vbias vvar vmid vthr vdd vddl 0 bias",
        spare_loads(),
        oscillator(ibias="ibias_vco"),
        "Vrest_p tp 0 {vdd}",
        "Vrest_n tn 0 {vdd}",
        f"Vsense_tail xosc.tail 0 dc {tail_voltage:.6f} ac 1",
        "Htail htail 0 Vsense_tail 1",
        ".control",
        "set num_threads=1",
        "set filetype=ascii",
    ]
    outputs = [("tail", "v(htail)"), ("vbias", "v(vbias)")]
    outputs += [(f"tap{k}", f"v(xosc.var_tap{k})") for k in range(5)]
    for number, (name, output) in enumerate(outputs):
        lines += [f"noise {output} Vsense_tail {noise_grid()} 1",
                  f"setplot noise{2 * number + 1}",
                  f"write slow_{name}.raw"]
    lines += [".endc", ".end"]
    return "\n".join(lines), [name for name, _ in outputs]


def spare_loads():
    """Diode loads on the bias outputs that the oscillator does not use."""
    spares = ["pd", "qd", "bufi", "bufq", "ps1", "ps2", "ps3", "ps4", "c2c", "cp", "vcm"]
    return "\n".join(f"XMspare_{name} spare_{name} spare_{name} 0 0 sg13_lv_nmos w=5u l=0.5u" for name in spares)


# RAW FILES

def read_raw(path):
    """Vectors of an ascii raw file from ngspice's write, real data only."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path}: ngspice wrote no noise data")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + k].split()[1] for k in range(count)]
        values_at = lines.index("Values:") + 1
        numbers = []
        for line in lines[values_at:]:
            fields = line.split()
            if fields:
                numbers.append(float(fields[-1]))
    except (StopIteration, ValueError, IndexError) as error:
        raise MeasureError(f"{path}: unreadable raw file ({error})") from error
    if len(numbers) != count * points:
        raise MeasureError(f"{path}: {len(numbers)} values for {count} vectors of {points} points")
    data = np.array(numbers).reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite noise values")
    return {name: data[:, k] for k, name in enumerate(names)}


def device_spectra(vectors):
    """Output noise power density of each device, from ngspice's per-generator vectors.

    ngspice writes a total for each device and one more vector for each of its generators, named as
    the total with a suffix, so a vector whose name extends another's after an underscore is skipped.
    The vectors are root densities, as onoise_spectrum is, so they are squared here.
    """
    names = {name[len("onoise_"):] for name in vectors
             if name.startswith("onoise_") and name != "onoise_spectrum"}
    totals = {}
    for device in names:
        last = device.rsplit(".", 1)[-1]
        base = device[:len(device) - len(last)]
        cuts = [k for k, char in enumerate(last) if char == "_"]
        if any(base + last[:k] in names for k in cuts):
            continue
        totals[device] = vectors["onoise_" + device] ** 2
    if not totals:
        raise MeasureError("the noise data holds no per-device vectors")
    if "onoise_spectrum" in vectors:
        total = vectors["onoise_spectrum"] ** 2
        if not np.allclose(sum(totals.values()), total, rtol=0.02, atol=1e-3 * float(np.max(total))):
            raise MeasureError("the devices' noise does not add up to ngspice's total")
    return {".".join(device.split(".")[1:]): spectrum for device, spectrum in totals.items()}


GROUPS = [
    ("core pair", re.compile(r"^xosc\.xqcore")),
    ("base resistors", re.compile(r"^xosc\.xrbase")),
    ("tail DAC", re.compile(r"^xosc\.x(mtail|mswitch|mref|rmirror|cmirror)")),
    ("coil loss", re.compile(r"^xcoil\.")),
    ("varactor bias", re.compile(r"^xosc\.x(rladder|rvar|ctap)")),
    ("tank loads", re.compile(r"^xload\.")),
    ("bias block", re.compile(r"^xbias\.")),
    ("tank", re.compile(r"^xosc\.")),
]


UPCONVERTED = ("core pair", "base resistors")


def group_of(instance):
    for name, pattern in GROUPS:
        if pattern.search(instance):
            return name
    return "other"


def grouped(vectors):
    spectra = device_spectra(vectors)
    groups = {}
    for instance, spectrum in spectra.items():
        name = group_of(instance)
        groups[name] = groups.get(name, 0) + spectrum
    return groups


# RUNS

def run_frozen(corner, setting, measured, folder):
    """Group noise at the carrier at each bias point, and the low-frequency noise of each device
    whose noise upconverts through the cycle (core pair and base resistors)."""
    deck = frozen_deck(corner, setting, measured["states"], measured["frequency"])
    ngspice.run(deck, folder=folder, name="frozen")
    carrier, low_devices = [], []
    frequencies = None
    for j in range(len(measured["grid"])):
        vectors = read_raw(Path(folder) / f"frozen_low_{j}.raw")
        frequencies = vectors["frequency"]
        low_devices.append({device: spectrum for device, spectrum in device_spectra(vectors).items()
                            if group_of(device) in UPCONVERTED})
        carrier.append(grouped(read_raw(Path(folder) / f"frozen_carrier_{j}.raw")))
    return dict(frequency=frequencies, carrier=carrier, low_devices=low_devices)


def run_slow(corner, setting, tail_voltage, folder):
    deck, names = slow_deck(corner, setting, tail_voltage)
    ngspice.run(deck, folder=folder, name="slow")
    result = {}
    for name in names:
        vectors = read_raw(Path(folder) / f"slow_{name}.raw")
        result[name] = grouped(vectors)
        result["frequency"] = vectors["frequency"]
    return result
