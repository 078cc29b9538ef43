"""Fits that the settling run and the model need, made on transistors at the bench's corner."""

import re
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches.loop.netlist import (F_LOCK, F_REF, RATIO, TANK_STEP, TOP_BLOCKS, TRIM, WINDOW_EDGE, BenchError,
                                  bench_circuit, deck, increasing, logical_lines, run_top, top_view)
from measure.lock import own_frequency
from measure.wave import crossings, read_wrdata
from sim.ngspice import ROOT, cells, header, run

# Each level is its own run from an operating point at that level, because the varactor bias taps
# take about 15 ns to settle after a step of vctrl.
LEVEL_RUN = 3.2e-9
MEASURE_FROM = 1.5e-9
MEASURE_TO = 3.1e-9
DELAY_RUN = MEASURE_FROM + 2.2 / F_REF
FINE_OFFSET = 0.03
BAND_SPACING = 175e6    # one band code, 170 to 200 MHz by the bank's sizing
KVCO_GUESS = 850e6      # 820 to 890 MHz/V in the fits of the five-section varactors
TOP_VCTRL_WIRE = 5e-15    # Cwvctrl of the top
CHAIN_NODES = ("xtop.xchain.out1", "xtop.xchain.out2", "xtop.xchain.out3", "xtop.pres")
SEED = Path(__file__).with_name("seed.ns")


class Tally:
    """Minutes and points of the runs of one part of the bench."""

    def __init__(self):
        self.seconds = 0.0
        self.points = 0
        self.runs = 0
        self._lock = threading.Lock()

    def add(self, result, points):
        with self._lock:
            self.seconds += result.seconds
            self.points += points
            self.runs += 1


# OSCILLATOR LEVELS

def _tuning_body(corner, band, level, nodeset):
    return bench_circuit(corner, band, pump=False) + "\n".join([
        "", "",
        "* TUNING HOLD",
        "* vctrl is held through a resistor only, so that the operating point solves the whole top.",
        f"Vtune tune_drive 0 dc {level:.5f}",
        "Rtune tune_drive xtop.vctrl 100",
        "", nodeset])


def _level_deck(corner, band, level, saves, data, stop, nodeset):
    control = "\n".join([f"save {' '.join(saves)}",
                         f"tran {TANK_STEP} {stop} 0 {TANK_STEP}",
                         f"wrdata {data} {' '.join(saves)}"])
    return deck("oscillator tuning in the top", corner, TOP_BLOCKS, top_view(),
                _tuning_body(corner, band, level, nodeset), control)


# OPERATING POINT SEED

_BENCH_NETS = ("ref", "band", "trim", "p0", "p1", "p2", "p3", "hold", "cp_", "far", "bias_en", "rst_n", "lo_",
               "clk", "fb", "amp_hi", "vc_")


def node_voltages(log):
    """Node voltages of the top and its ports from print all after an operating point, without
    branch currents, source nodes and the compact models' inner nodes."""
    voltages = {}
    for found in re.finditer(r"^(\S+) = ([-+0-9.eE]+)$", log, re.M):
        name, value = found.groups()
        if "#" in name or name.startswith("n.") or name.endswith("_drive"):
            continue
        if name.startswith(("xtop.",) + _BENCH_NETS):
            voltages[name] = float(value)
    return voltages


def nodeset_lines(voltages, per_line=6):
    items = [f"v({name})={value:.5g}" for name, value in sorted(voltages.items())]
    return "\n".join(".nodeset " + " ".join(items[start:start + per_line])
                     for start in range(0, len(items), per_line))


def seed_operating_point(corner, folder, band, level, tally, start=None):
    """The whole top's operating point at rest at one held vctrl, started from the nodeset lines in
    start or else from the stored seed, as .nodeset lines for the later runs of the top.

    A pair of npn13G2 on a shared emitter node takes NaN in its self-heating node on the first
    Newton step unless the node starts within about 0.1 V of its solution, and once NaN is in, gmin
    and source stepping fail as often as not (vctrl at exactly vddl/2 failed at tt, most levels at
    ff_cold). Started from a solution of the top, even one of another corner, the operating point
    converges in a few steps.
    """
    if start is None:
        start = SEED.read_text() if SEED.exists() else ""
    text = deck("operating point of the top", corner, TOP_BLOCKS, top_view(),
                _tuning_body(corner, band, level, start), "op\nprint all")
    result, _ = run_top(text, folder, f"seed_b{band}")
    tally.add(result, 1)
    voltages = node_voltages(result.log)
    if "xtop.tp" not in voltages or not np.all(np.isfinite(list(voltages.values()))):
        raise BenchError(f"the operating point of the top at band {band} gave no finite node voltages")
    return nodeset_lines(voltages)


def divider_timing(wave, vddl):
    """Delay of the prescaler chain from the tank to its output and of cml2cmos to fb, with the
    chain output's duty, swing, common mode and edge time."""
    time = wave["time"]
    fb = crossings(time, wave["fb"], vddl / 2, "rise")
    fb = fb[fb > MEASURE_FROM]
    if fb.size < 2:
        raise BenchError(f"only {fb.size} feedback edges in the fit's delay run")
    stages = [wave["tp"] - wave["tn"]] + [wave[f"{node}p"] - wave[f"{node}n"] for node in CHAIN_NODES]
    edges = [crossings(time, stage, 0.0, "both") for stage in stages]
    chain, converter, rising = [], [], []
    for edge in fb:
        moment = edge
        for index in range(len(stages) - 1, -1, -1):
            before = edges[index][edges[index] < moment]
            if before.size == 0:
                raise BenchError("a feedback edge has no preceding edge in the prescaler chain")
            if index == len(stages) - 1:
                converter.append(edge - before[-1])
                last = before[-1]
            moment = before[-1]
        chain.append(last - moment)
        rising.append(np.interp(last + 1e-12, time, stages[-1]) > 0)
    output = stages[-1]
    window = time > fb[0]
    high = output[window] > 0
    seconds = np.diff(time[window])
    duty = float(np.sum(seconds[high[:-1]]) / np.sum(seconds))
    swing = float(np.ptp(output[window]) / 2)
    common = float(np.mean((wave["xtop.presp"] + wave["xtop.presn"])[window]) / 2)
    ramps = []
    low_crossings = crossings(time, output, -0.6 * swing, "both")
    high_crossings = crossings(time, output, 0.6 * swing, "both")
    for edge in edges[-1][edges[-1] > fb[0]]:
        if low_crossings.size and high_crossings.size:
            ramp = abs(high_crossings[np.argmin(np.abs(high_crossings - edge))]
                       - low_crossings[np.argmin(np.abs(low_crossings - edge))])
            if ramp < 0.25 / F_REF:
                ramps.append(ramp)
    if not ramps:
        raise BenchError("no whole edge of the prescaler output in the fit's delay run")
    return dict(chain_delay=float(np.mean(chain)), converter_delay=float(np.mean(converter)),
                fb_on_rise=bool(np.mean(rising) > 0.5), duty=duty, swing=swing, common=common,
                edge=float(np.median(ramps)))


def chain_saves():
    """Vectors and names that the divider's timing needs."""
    pairs = [("tp", "v(xtop.tp)"), ("tn", "v(xtop.tn)"), ("fb", "v(xtop.fb)")]
    for node in CHAIN_NODES:
        pairs += [(f"{node}p", f"v({node}p)"), (f"{node}n", f"v({node}n)")]
    return pairs


def tuning_point(corner, folder, band, level, name, tally, nodeset, with_delay=False):
    """Oscillator frequency at one held vctrl, and the divider's timing when asked."""
    pairs = chain_saves() if with_delay else [("tp", "v(xtop.tp)"), ("tn", "v(xtop.tn)")]
    names, saves = [name for name, _ in pairs], [save for _, save in pairs]
    stop = DELAY_RUN if with_delay else LEVEL_RUN
    result, _ = run_top(_level_deck(corner, band, level, saves, f"{name}.dat", stop, nodeset), folder, name)
    wave = read_wrdata(folder / f"{name}.dat", names)
    tally.add(result, wave["time"].size)
    wave = increasing(wave)
    edges = crossings(wave["time"], wave["tp"] - wave["tn"], 0.0, "rise")
    frequency = own_frequency(edges, MEASURE_FROM, MEASURE_TO)
    timing = divider_timing(wave, corner.vddl) if with_delay else None
    return frequency, timing


def fit_oscillator(corner, folder, band, log, jobs=2, tally=None, guess=None):
    """The band whose curve passes 10.85 GHz nearest the window's middle, from one level a band
    starting at the preset, then the lock voltage and gain from a quadratic through the middle and
    two levels beside the estimated lock voltage. The runs' time goes to tally, a new one if none.

    guess, a lock voltage of the preset band, places the first two levels beside it, and those runs
    go beside the middle one. They count only if the middle run keeps the preset band, and the
    quadratic must then put the lock voltage within FINE_OFFSET of the guess, as it must of any
    estimate.
    """
    tally = Tally() if tally is None else tally
    middle = corner.vddl / 2
    tried = {}
    nodeset = None
    early = None
    while band not in tried:
        nodeset = seed_operating_point(corner, folder, band, middle, tally, nodeset)
        if guess is not None and not tried:
            pair = [guess - FINE_OFFSET, guess + FINE_OFFSET]
            with ThreadPoolExecutor(max_workers=3 if jobs > 1 else 1) as pool:
                centre_job = pool.submit(tuning_point, corner, folder, band, middle, f"fit_b{band}_mid", tally, nodeset)
                pair_jobs = [pool.submit(tuning_point, corner, folder, band, level, f"fit_b{band}_fine{index}", tally,
                                         nodeset) for index, level in enumerate(pair)]
                frequency, _ = centre_job.result()
                early = dict(band=band, levels=pair, frequencies=[job.result()[0] for job in pair_jobs])
        else:
            frequency, _ = tuning_point(corner, folder, band, middle, f"fit_b{band}_mid", tally, nodeset)
        log(f"fit band {band} vctrl {middle:.3f} V: {frequency / 1e9:.4f} GHz")
        tried[band] = (frequency, nodeset)
        band = int(np.clip(band + round((frequency - F_LOCK) / BAND_SPACING), 0, 7))
    band = min(tried, key=lambda code: abs(tried[code][0] - F_LOCK))
    centre, nodeset = tried[band]

    levels, frequencies = [middle], [centre]
    estimate = middle + (F_LOCK - centre) / KVCO_GUESS
    for attempt in range(2):
        if attempt == 0 and early is not None and early["band"] == band:
            estimate, pair, points = guess, early["levels"], early["frequencies"]
        else:
            pair = [estimate - FINE_OFFSET, estimate + FINE_OFFSET]
            names = [f"fit_b{band}_fine{2 * attempt + index}" for index in range(2)]
            with ThreadPoolExecutor(max_workers=jobs) as pool:
                points = [frequency for frequency, _ in pool.map(
                    lambda level, name: tuning_point(corner, folder, band, level, name, tally, nodeset), pair, names)]
        for level, frequency in zip(pair, points):
            levels.append(level)
            frequencies.append(frequency)
            log(f"fit band {band} vctrl {level:.3f} V: {frequency / 1e9:.4f} GHz")
        vlock, gain, curvature = _lock_from_quadratic(np.array(levels), np.array(frequencies), estimate)
        if abs(vlock - estimate) <= FINE_OFFSET:
            break
        estimate = vlock
    else:
        raise BenchError(f"the lock voltage of band {band} moved past the fine levels twice (last {vlock:.3f} V)")
    if not WINDOW_EDGE <= vlock <= corner.vddl - WINDOW_EDGE:
        raise BenchError(f"no band holds {F_LOCK / 1e9} GHz within the tuning window "
                         f"(band {band} at {vlock:.3f} V)")
    order = np.argsort(levels)
    levels, frequencies = np.array(levels)[order], np.array(frequencies)[order]
    if np.any(np.diff(frequencies) <= 0):
        raise BenchError(f"the tuning curve of band {band} does not rise with vctrl: {frequencies}")
    return dict(band=band, levels=levels, frequencies=frequencies, vlock=vlock, kvco=gain,
                kvco2=curvature, timing=None, tally=tally, nodeset=nodeset)


def _lock_from_quadratic(levels, frequencies, estimate):
    """Lock voltage, gain and curvature from a quadratic through the three levels nearest the estimate."""
    nearest = np.argsort(np.abs(levels - estimate))[:3]
    curvature, slope, offset = np.polyfit(levels[nearest] - estimate, frequencies[nearest], 2)
    roots = np.roots([curvature, slope, offset - F_LOCK]).real if curvature else np.array([(F_LOCK - offset) / slope])
    vlock = estimate + float(roots[np.argmin(np.abs(roots))])
    gain = slope + 2 * curvature * (vlock - estimate)
    if gain <= 0:
        raise BenchError(f"oscillator gain {gain:.3g} Hz/V at the lock voltage is not positive")
    return vlock, float(gain), float(curvature)


def divider_run(corner, folder, fit):
    """The divider's timing from a run of its own at the lock voltage, where no ten-cycle run gives it."""
    _, timing = tuning_point(corner, folder, fit["band"], fit["vlock"], "fit_divider", fit["tally"], fit["nodeset"],
                             with_delay=True)
    return timing


def predicted_frequency(fit, vctrl):
    """The fit's frequency at vctrl, from the quadratic about the lock voltage."""
    offset = vctrl - fit["vlock"]
    return F_LOCK + fit["kvco"] * offset + fit["kvco2"] * offset ** 2


def twin_parameters(fit):
    """Parameters of the oscillator and divider twin from the fit."""
    timing = fit["timing"]
    duty = timing["duty"]
    threshold = np.cos(np.pi * duty)
    sharpness = 1.386 / (2 * np.pi * F_REF * timing["edge"] * np.sqrt(max(1 - threshold ** 2, 0.05)))
    return [f"fnom={F_LOCK}", f"vc={fit['vlock']:.6f}", f"kv={fit['kvco']:.6g}", f"kv2={fit['kvco2']:.6g}",
            f"ratio={RATIO}", f"delay={timing['chain_delay']:.4g}", f"threshold={threshold:.4f}",
            f"sharpness={sharpness:.4g}", f"swing={timing['swing']:.4f}", f"common={timing['common']:.4f}",
            f"polarity={1 if timing['fb_on_rise'] else -1}"]


# FILTER AND VARACTOR LOAD

_PASSIVE = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+(?:(\S+)\s+)?(rppd|cap_cmim)\b(.*)$", re.I)
_PLAIN_CAP = re.compile(r"^(c\S+)\s+(\S+)\s+(\S+)\s+(\S+)", re.I)


def filter_parts(source=None):
    """Resistors and capacitors of the filter block by the nets they join."""
    text = source if source is not None else (ROOT / "blocks" / "lpf.sp").read_text()
    parts = []
    for line in logical_lines(text):
        line = line.split(";")[0].strip()
        found = _PASSIVE.match(line)
        if found:
            name, first, second, _, model, rest = found.groups()
            parts.append(dict(name=name, kind=model.lower(), nets=(first, second), params=rest.strip()))
            continue
        plain = _PLAIN_CAP.match(line)
        if plain and not line.lower().startswith(".") and plain.group(1)[0] in "cC":
            parts.append(dict(name=plain.group(1), kind="c", nets=(plain.group(2), plain.group(3)),
                              value=plain.group(4)))
    return parts


def _instance_nets(line):
    return [field for field in line.split()[1:-1] if "=" not in field]


def top_instances(blocks):
    """Instance lines of the given blocks as lo_top.sp has them."""
    lines = []
    for line in logical_lines((ROOT / "blocks" / "lo_top.sp").read_text()):
        fields = line.split(";")[0].split()
        if fields and fields[0][0] in "xX" and fields[-1] in blocks:
            lines.append(" ".join(fields))
    return lines


LOAD_BAND = 3
LOAD_SHARES = (0, 1 / 12, 1 / 4, 1 / 2, 3 / 4, 11 / 12, 1)
LOAD_FREQUENCY = 1e6


def filter_elements(corner, folder, tally):
    """R1, C1, C2, R3 and C3 of the filter at the corner, from one small-signal run of each part on
    its own, with the oscillator's and vcmon's load on vctrl at rest over the window.

    C3 takes the largest load over the window, where the ripple pole costs most margin. The model
    bench and the loop bench both call this, so the two have one C3 at a corner.
    """
    parts = filter_parts()
    lines, probes = [], []
    for index, part in enumerate(parts):
        node = f"p{index}"
        lines.append(f"V{node} {node} 0 dc 0.6 ac 1")
        if part["kind"] == "rppd":
            lines.append(f"X{node} {node} 0 0 rppd {part['params']}")
        elif part["kind"] == "cap_cmim":
            lines.append(f"X{node} {node} 0 cap_cmim {part['params']}")
        else:
            lines.append(f"C{node} {node} 0 {part['value']}")
        probes.append(node)
    instances = top_instances(("coil_pi", "vco", "bias"))
    monitor = [" ".join("vctrl_mon" if net == "vctrl" else net for net in line.split())
               for line in top_instances(("vcmon",))]
    if len(monitor) != 1:
        raise BenchError(f"lo_top has {len(monitor)} vcmon instances, expected 1")
    driven = {"vctrl", "vdd", "vddl", "gnd", "bias_en"} | {f"band{i}" for i in range(3)} | {f"trim{i}" for i in range(5)}
    loads = sorted({net for line in instances + monitor for net in _instance_nets(line)
                    if net.startswith("ibias") and net not in ("ibias_vco", "ibias_vcm")})
    levels = [WINDOW_EDGE + share * (corner.vddl - 2 * WINDOW_EDGE) for share in LOAD_SHARES]
    body = "\n".join([
        "* PARTS OF THE FILTER ON THEIR OWN", *lines, "",
        "* OSCILLATOR AND VCMON ON THEIR BIAS, AT REST",
        "Vdd vdd 0 {vdd}", "Vddl vddl 0 {vddl}", f"Ven bias_en 0 {corner.vddl}",
        *[f"Vb{i} band{i} 0 {corner.vddl * ((LOAD_BAND >> i) & 1)}" for i in range(3)],
        *[f"Vt{i} trim{i} 0 {corner.vddl * ((TRIM >> i) & 1)}" for i in range(5)],
        f"Vctrl vctrl 0 dc {levels[0]:.5f} ac 1",
        f"Vmon vctrl_mon 0 dc {levels[0]:.5f} ac 1",
        *instances, *monitor,
        *[f"R{net} {net} gnd 14k" for net in loads if net not in driven]])
    control = [f"ac lin 1 {LOAD_FREQUENCY} {LOAD_FREQUENCY}",
               'echo "parts"',
               *[f"print i(V{node})" for node in probes]]
    for level in levels:
        control += [f"alter Vctrl dc = {level:.5f}", f"alter Vmon dc = {level:.5f}",
                    f"ac lin 1 {LOAD_FREQUENCY} {LOAD_FREQUENCY}",
                    "let load_vco = imag(i(Vctrl))", "let load_mon = imag(i(Vmon))",
                    f'echo "load {level:.5f} $&load_vco $&load_mon"']
    text = f"""filter parts and vctrl load at the corner
{header(corner)}
{cells(['coil_pi', 'vco', 'bias', 'vcmon'])}
{body}
.control
set num_threads=1
{chr(10).join(control)}
.endc
.end
"""
    result, _ = run(text, folder, "filter_parts")
    tally.add(result, 1)
    admittance = {}
    for name in probes:
        found = re.search(rf"i\(v{name}\)\s*=\s*([-0-9.eE+]+)\s*,\s*([-0-9.eE+]+)", result.log, re.I)
        if not found:
            raise BenchError(f"the filter run printed no current for {name}")
        admittance[name] = -complex(float(found.group(1)), float(found.group(2)))
    omega = 2 * np.pi * LOAD_FREQUENCY
    oscillator, monitor_load = vctrl_loads(result.log, levels, omega)
    sums = {}
    for node, part in zip(probes, parts):
        y = admittance[node]
        key = (frozenset(part["nets"]), "r" if part["kind"] == "rppd" else "c")
        value = y.real if key[1] == "r" else y.imag / omega
        sums[key] = sums.get(key, 0.0) + value

    def capacitance(net):
        return sums.get((frozenset((net, "gnd")), "c"), 0.0)

    def resistance(first, second):
        conductance = sums.get((frozenset((first, second)), "r"), 0.0)
        if conductance <= 0:
            raise BenchError(f"the filter has no resistor from {first} to {second}")
        return 1 / conductance

    worst = max(range(len(levels)), key=lambda k: oscillator[k] + monitor_load[k])
    elements = dict(r1=resistance("in", "zero"), c1=capacitance("zero"), c2=capacitance("in"),
                    r3=resistance("in", "vctrl"), c3_alone=capacitance("vctrl"), varactor=oscillator[worst],
                    vcmon=monitor_load[worst], load_vctrl=levels[worst])
    elements["c3"] = vctrl_capacitance(elements["c3_alone"], elements["varactor"], elements["vcmon"])
    for name in ("c1", "c2", "c3_alone", "varactor"):
        if elements[name] <= 0:
            raise BenchError(f"the filter's {name} came out as {elements[name]:.3g} F")
    return elements


def vctrl_loads(log, levels, omega):
    """Capacitance of the oscillator and of vcmon on vctrl at each level, from the run's load lines."""
    found = {}
    for line in log.splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0] == "load":
            try:
                found[round(float(fields[1]), 5)] = (-float(fields[2]) / omega, -float(fields[3]) / omega)
            except ValueError as exc:
                raise BenchError(f"cannot read the load line {line!r}") from exc
    missing = [level for level in levels if round(level, 5) not in found]
    if missing:
        raise BenchError(f"the filter run gave no vctrl load at {missing}")
    return [found[round(level, 5)][0] for level in levels], [found[round(level, 5)][1] for level in levels]


def vctrl_capacitance(filter_c3, varactor, vcmon):
    """C3 of the loop: the filter's own, the oscillator's and vcmon's load, and the top's wire."""
    return filter_c3 + varactor + vcmon + TOP_VCTRL_WIRE
