#!/usr/bin/env python3
"""Closed loop at N = 31 from preset codes, on transistors and with behavioural twins."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from collections import Counter
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.lock import cycles_per_reference, decide, phase_errors  # noqa: E402
from measure.wave import MeasureError, crossings, read_wrdata  # noqa: E402

RATIO = 31
PROGRAM = (1, 1, 1, 1)
F_REF = 350e6
F_LOCK = RATIO * F_REF
STEPS_PER_CYCLE = 50
TRIM = 16
WINDOW_EDGE = 0.3
PLAN_KVCO = 575e6
BAND_STEP = -160e6

# Blocks that the mixed settling run keeps on transistors, and those that its fast view leaves out
LOOP_FILTER_PATH = ("pfd", "cp", "lpf")
OSCILLATOR_PATH = ("coil_pi", "vco", "peakdet", "quad_div2", "lo_buf", "presc_chain", "cml2cmos")
FAST_STEP = 10e-12
WARM_UP = 4.6e-9
TOP_BLOCKS = ("coil_pi", "vco", "peakdet", "quad_div2", "lo_buf", "presc_chain", "cml2cmos",
              "div4", "edgemon", "pfd", "cp", "lpf", "vcmon", "bias")

DRIVEN_PORTS = ("ref", "band0", "band1", "band2", "trim0", "trim1", "trim2", "trim3", "trim4", "p0", "p1", "p2",
                "p3", "hold", "cp_en", "cp_code0", "cp_code1", "far_clr", "bias_en", "rst_n", "vdd", "vddl", "gnd")


class BenchError(RuntimeError):
    pass


# NETLISTS

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def top_view(twins, parameters=None, name="lo_run", dropped=(), added=()):
    """lo_top.sp with the given blocks replaced by their behavioural twins, under a new subcircuit name.

    Instances of the dropped blocks are left out and the added lines go in their place.
    """
    parameters = parameters or {}
    source = (ROOT / "blocks" / "lo_top.sp").read_text()
    out, kept, left_out = [], Counter(), set()
    for line in logical_lines(source):
        fields = line.split(";")[0].split()
        if fields and fields[0].lower() == ".subckt":
            fields[1] = name
            line = " ".join(fields)
        elif fields and fields[0].lower() == ".ends":
            for extra in added:
                kept.update(set(field for field in extra.split()[1:-1] if "=" not in field))

            # A net that lost its other ends with the left-out blocks gets a resistor to ground, so
            # that it is neither floating nor fed by a lone current source.
            orphans = sorted(node for node in left_out - set(DRIVEN_PORTS) if kept[node] <= 1)
            out += list(added) + [f"Rleft_{node} {node} gnd 10k" for node in orphans]
        elif fields and fields[0][0] in "xX":
            block = fields[-1]
            if block not in TOP_BLOCKS:
                raise BenchError(f"lo_top.sp instance {fields[0]} uses unknown block {block}")
            if block in dropped:
                left_out.update(field for field in fields[1:-1] if "=" not in field)
                continue
            kept.update(set(field for field in fields[1:-1] if "=" not in field))
            if block in twins:
                line = " ".join(fields[:-1] + [block + "_behav"] + parameters.get(block, []))
        out.append(line)
    return "\n".join(out) + "\n"


def header_lines(corner):
    path = os.environ.get("SIGNOFF_HEADER")
    if path:
        return Path(path).read_text()
    from sizing.tables import header
    process = {"tt": "tt", "ss_hot": "ss", "ff_cold": "ff"}[corner["name"]]
    return header(process, corner["temp"]) + f"\n.param vdd={corner['vdd']}\n.param vddl={corner['vddl']}\n"


def cell_lines(transistors):
    path = os.environ.get("SIGNOFF_NETLIST")
    if path:
        return Path(path).read_text()
    cells = ["presc23" if block == "presc_chain" else block for block in transistors]
    return "\n".join(f'.include "{ROOT}/blocks/{cell}.sp"' for cell in cells) + "\n"


def deck(title, corner, twins, top, body, control):
    transistors = [block for block in TOP_BLOCKS if block not in twins]
    behavioural = "\n".join(f'.include "{path}"' for path in sorted((ROOT / "behav").glob("*.sp")))
    chain = f'.include "{ROOT}/blocks/presc_chain.sp"' if "presc_chain" in transistors else ""
    return f"""{title}
{header_lines(corner)}
{cell_lines(transistors)}
{chain}
{behavioural}
{top}
{body}
.control
set num_threads=1
{control}
.endc
.end
"""


def reference_wave(corner, feedback, stop, phase_deg):
    """PWL points of a reference that leads each probed feedback edge by phase_deg and then runs on
    at its own period, with 50 ps edges."""
    period = 1 / F_REF
    lead = phase_deg / 360 * period
    rises = [t - lead for t in feedback if t - lead > 0.1e-9]
    rises += list(rises[-1] + period * np.arange(1, int((stop - rises[-1]) / period) + 2))
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise, 0.0), (rise + 50e-12, corner["vddl"]),
                   (rise + period / 2, corner["vddl"]), (rise + period / 2 + 50e-12, 0.0)]
    pairs = [f"{t:.6e} {v:g}" for t, v in points]
    return rises, "\n+ ".join(" ".join(pairs[i:i + 8]) for i in range(0, len(pairs), 8))


def bench_circuit(corner, band, vctrl, reference=None, pump=True, realign=False, pfd_reset=True):
    """Supplies, preset codes through source resistors, the reference and the top instance.

    With realign the reference is quiet until the control block has found the feedback phase.
    """
    vddl = corner["vddl"]
    bits = {f"band{i}": (band >> i) & 1 for i in range(3)}
    bits.update({f"trim{i}": (TRIM >> i) & 1 for i in range(5)})
    bits.update({f"p{i}": PROGRAM[3 - i] for i in range(4)})
    bits.update(hold=0, cp_en=int(pump), cp_code0=0, cp_code1=0, far_clr=0, bias_en=1, rst_n=1)
    lines = ["* SUPPLIES", "Vdd vdd 0 {vdd}", "Vddl vddl 0 {vddl}", "", "* PRESET CODES"]
    for name, value in bits.items():
        lines.append(f"V{name} {name}_drive 0 {vddl * value}")
        lines.append(f"R{name} {name}_drive {name} 1k")
    if realign:
        period = 1 / F_REF
        lines += ["", "* REFERENCE", f"Vref ref_drive 0 pulse(0 {vddl} 1 50p 50p {period / 2} {period})"]
    else:
        lines += ["", "* REFERENCE",
                  f"Vref ref_drive 0 pwl(\n+ {reference})" if reference else "Vref ref_drive 0 0"]
    lines += ["Rref ref_drive ref 50",
              "",
              "* TOP",
              "Xtop ref lo_ip lo_in lo_qp lo_qn clk fb4 amp_hi far vc_lo vc_hi ref_ok fb_ok",
              "+ band0 band1 band2 trim0 trim1 trim2 trim3 trim4 p0 p1 p2 p3 hold cp_en cp_code0 cp_code1 far_clr",
              "+ bias_en rst_n vdd vddl 0 lo_run",
              "",
              "* MIXER INPUTS",
              "Cmixip lo_ip 0 100f", "Cmixin lo_in 0 100f", "Cmixqp lo_qp 0 100f", "Cmixqn lo_qn 0 100f",
              "",
              "* START",
              "* The tank gets a 20 fC kick, because the coil shorts it at DC and an .ic across it cannot hold.",
              "Ikick xtop.tp xtop.tn pulse(0 1m 100p 10p 10p 20p 1)"]
    if realign:
        lines += ["* The filter input is held at the lock voltage through 100 Ohm during the warm-up, which also",
                  "* takes the pump current while the PFD waits for its first reference edge, and keeps C1 at",
                  "* the lock voltage when the PFD's operating point has dn set. The control block releases it.",
                  "* An .ic on vctrl is not used, because the whole top does not always converge with one.",
                  f"Vstart start_drive 0 dc {vctrl:.5f}",
                  "Rstart start_drive xtop.cpout 100"]
    else:
        lines += ["* vctrl starts at its lock voltage and the PFD in its reset state, which its operating",
                  "* point need not find.",
                  f".ic v(xtop.vctrl)={vctrl:.5f}" + (" v(xtop.up)=0 v(xtop.dn)=0" if pfd_reset else "")]
    return "\n".join(lines)


def increasing(wave):
    """Drop the repeated time points that ngspice writes at a resumed breakpoint."""
    keep = np.concatenate([[True], np.diff(wave["time"]) > 0])
    return {name: values[keep] for name, values in wave.items()}


def realigned_control(corner, warm, length, phase_deg, saves, data):
    """Warm up with the reference quiet and vctrl held, clear the PFD with one reference pulse after a
    feedback edge, then release vctrl and start the reference phase_deg ahead of the feedback.

    The feedback phase comes from the run itself, because the prescaler free-runs until the tank has
    started and the edge it settles on is not the same from one deck to the next. The pump stays on,
    because it needs about a microsecond after an enable.
    """
    vddl = corner["vddl"]
    period = 1 / F_REF
    tmax = 1 / (STEPS_PER_CYCLE * F_LOCK)
    return f"""save {' '.join(saves)}
stop when time = {warm}
tran {tmax} {warm + 3 * period + length} 0 {tmax}
let feedback = -1
meas tran feedback when v(xtop.fb)={vddl / 2} rise=last
if feedback < 0
  echo "loop error: no feedback edge in the warm-up"
  quit 1
end
let clear = {warm + 50e-12}
if feedback + {period} < clear + {0.45 * period}
  let clear = feedback + {1.1 * period}
end
alter @vref[pulse] = [ 0 {vddl} $&clear 50p 50p {0.1 * period} 1 ]
let settle = clear + {0.3 * period}
stop when time = $&settle
resume
alter rstart = 1e12
let next = ceil((settle - feedback + {phase_deg / 360 * period})/{period} + 0.1)
let start = feedback + next*{period} - {phase_deg / 360 * period}
alter @vref[pulse] = [ 0 {vddl} $&start 50p 50p {period / 2} {period} ]
echo "start = $&start"
let finish = start + {length}
stop when time = $&finish
resume
wrdata {data} {' '.join(saves)}
"""


def plain_control(stop, saves, data, tmax=None):
    tmax = tmax or 1 / (STEPS_PER_CYCLE * F_LOCK)
    return f"""save {' '.join(saves)}
tran {tmax} {stop} 0 {tmax}
wrdata {data} {' '.join(saves)}
"""


def run(deck_text, folder, name):
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / f"{name}.sp").write_text(deck_text)
    env = dict(os.environ, PDK="ihp-sg13g2")
    began = time.time()
    proc = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=env, capture_output=True, text=True)
    seconds = time.time() - began
    (folder / f"{name}.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0 or "loop error" in proc.stdout:
        raise BenchError(f"ngspice failed on {name} in {folder}:\n{proc.stdout[-1500:]}\n{proc.stderr[-1500:]}")
    points = re.findall(r"No\. of Data Rows\s*:\s*(\d+)", proc.stdout)
    start = re.findall(r"start = ([0-9.eE+-]+)", proc.stdout)
    return dict(seconds=seconds, points=int(points[-1]) if points else 0,
                start=float(start[-1]) if start else None)


# VCO FIT ON TRANSISTORS

def tuning_points(corner, folder, band, levels, index):
    """Oscillator frequency at each vctrl level, stepped in one transistor run of the whole top."""
    warm, dwell, settle = 2.5e-9, 2e-9, 0.4e-9
    tmax = 1 / (STEPS_PER_CYCLE * F_LOCK)
    stops = [warm + dwell * (i + 1) for i in range(len(levels))]
    saves = ["v(xtop.tp)", "v(xtop.tn)"]
    steps = "\n".join(f"alter vtune dc={level:.5f}\nresume" for level in levels[1:])
    control = "\n".join([f"save {' '.join(saves)}"] + [f"stop when time = {t}" for t in stops[:-1]] + [
        f"tran {tmax} {stops[-1]} 0 {tmax}", steps, f"wrdata fit{index}.dat {' '.join(saves)}"])
    body = bench_circuit(corner, band, levels[0], pump=False, pfd_reset=False) + "\n".join([
        "", "", "* TUNING SOURCE",
        "* A source on the top's vctrl net steps the tuning voltage while the pump is off. It drives",
        "* through 100 Ohm, because the operating point does not converge with vctrl tied to a source.",
        f"Vtune tune_drive 0 dc {levels[0]:.5f}",
        "Rtune tune_drive xtop.vctrl 100"])
    text = deck("oscillator tuning in the loop", corner, (), top_view(()), body, control)
    stats = run(text, folder, f"fit{index}")
    wave = read_wrdata(folder / f"fit{index}.dat", ["tp", "tn"])
    stats["points"] = wave["time"].size
    wave = increasing(wave)
    edges = crossings(wave["time"], wave["tp"] - wave["tn"], 0.0, "rise")
    frequencies = []
    for begin, end in zip([warm] + stops[:-1], stops):
        inside = edges[(edges >= begin + (settle if begin > warm else 0)) & (edges <= end)]
        if inside.size < 10:
            raise BenchError(f"only {inside.size} oscillator cycles between {begin:.3g} and {end:.3g} s")
        frequencies.append((inside.size - 1) / (inside[-1] - inside[0]))
    return np.array(frequencies), stats


def fit_oscillator(corner, folder, band, log):
    """Lock voltage and local gain on transistors, moving the band until 10.85 GHz falls in the window."""
    low, high = WINDOW_EDGE, corner["vddl"] - WINDOW_EDGE
    middle = (low + high) / 2
    levels = np.array([middle, low + 0.05, high - 0.05])
    seconds, points, tried = 0.0, 0, set()
    while True:
        tried.add(band)
        frequencies, stats = tuning_points(corner, folder, band, levels, len(tried))
        seconds += stats["seconds"]
        points += stats["points"]
        for level, value in zip(levels, frequencies):
            log(f"fit band {band} vctrl {level:.3f} V: {value / 1e9:.4f} GHz")
        curvature, slope, offset = np.polyfit(levels - middle, frequencies, 2)
        if slope <= 0:
            raise BenchError(f"oscillator gain {slope:.3g} Hz/V is not positive on band {band}")
        if frequencies.min() <= F_LOCK <= frequencies.max():
            break
        step = 1 if (F_LOCK > frequencies.max()) == (BAND_STEP > 0) else -1
        band += step
        if band in tried or not 0 <= band <= 7:
            raise BenchError(f"no band holds {F_LOCK / 1e9} GHz within the tuning window")
    roots = np.roots([curvature, slope, offset - F_LOCK]).real if curvature else [(F_LOCK - offset) / slope]
    vlock = middle + min(roots, key=lambda root: abs(root))
    gain = slope + 2 * curvature * (vlock - middle)
    return dict(band=band, vlock=float(vlock), kvco=float(gain), kvco2=float(curvature),
                seconds=seconds, points=points)


# RUNS

def vco_parameters(fit):
    band = fit["band"]
    frequencies = [F_LOCK + (b - band) * BAND_STEP for b in range(8)]
    return [f"fnom={F_LOCK}", f"vc={fit['vlock']:.6f}", f"kv={fit['kvco']:.6g}", f"kv2={fit['kvco2']:.6g}"] + [
        f"f{b}={f:.6g}" for b, f in enumerate(frequencies)]


def view(fit, twins, fast=False):
    """Top netlist, behavioural blocks and the net that carries the oscillator phase.

    The fast view joins the oscillator and the feedback divider into one phase and leaves out the
    blocks that hang on the tank, so its time step follows the reference.
    """
    if not fast:
        phase = "v(xtop.xvco.excess)" if "vco" in twins else None
        return dict(top=top_view(twins, {"vco": vco_parameters(fit)}), twins=twins, phase=phase, tmax=None)
    dropped = OSCILLATOR_PATH
    twins = tuple(block for block in TOP_BLOCKS if block not in LOOP_FILTER_PATH + dropped)
    added = ["Xosc vctrl band0 band1 band2 fb vddl gnd oscillator_feedback_behav ratio=31 " +
             " ".join(vco_parameters(fit))]
    return dict(top=top_view(twins, dropped=dropped, added=added), twins=twins + dropped,
                phase="v(xtop.xosc.excess)", tmax=FAST_STEP)


def feedback_probe(corner, folder, fit, setup, name):
    """Feedback edges of the first nanoseconds, with the pump off and no reference."""
    stop = 4.5e-9
    text = deck("feedback phase probe", corner, setup["twins"], setup["top"],
                bench_circuit(corner, fit["band"], fit["vlock"], pump=False, pfd_reset="pfd" not in setup["twins"]),
                plain_control(stop, ["v(xtop.fb)"], f"{name}.dat", setup["tmax"]))
    stats = run(text, folder, name)
    wave = increasing(read_wrdata(folder / f"{name}.dat", ["fb"]))
    feedback = crossings(wave["time"], wave["fb"], corner["vddl"] / 2, "rise")
    if feedback.size == 0:
        raise BenchError(f"no feedback edge in the first {stop * 1e9:.0f} ns of {name}")
    return feedback, stats


def loop_run(corner, folder, fit, feedback, phase_deg, length, name, setup, title):
    """The loop from preset codes and its lock voltage, with the reference phase_deg ahead of the
    feedback, for length after the first aligned reference edge.

    Without probed feedback edges the run finds the feedback phase itself after a warm-up.
    """
    saves = ["v(ref)", "v(xtop.fb)", "v(xtop.vctrl)", "v(xtop.up)", "v(xtop.dn)"]
    saves += [setup["phase"]] if setup["phase"] else ["v(xtop.tp)", "v(xtop.tn)"]
    reset = "pfd" not in setup["twins"]
    if feedback is None:
        body = bench_circuit(corner, fit["band"], fit["vlock"], realign=True, pfd_reset=reset)
        control = realigned_control(corner, WARM_UP, length, phase_deg, saves, f"{name}.dat")
    else:
        rises, reference = reference_wave(corner, feedback, feedback[0] + length, phase_deg)
        body = bench_circuit(corner, fit["band"], fit["vlock"], reference, pfd_reset=reset)
        control = plain_control(feedback[0] + length, saves, f"{name}.dat", setup["tmax"])
    text = deck(title, corner, setup["twins"], setup["top"], body, control)
    stats = run(text, folder, name)
    if feedback is not None:
        stats["start"] = rises[0]
    if stats["start"] is None:
        raise BenchError(f"{name} did not report its start")
    names = ["ref", "fb", "vctrl", "up", "dn"] + (["excess"] if setup["phase"] else ["tp", "tn"])
    wave = read_wrdata(folder / f"{name}.dat", names)
    stats["points"] = wave["time"].size
    wave = increasing(wave)
    if setup["phase"]:
        cycles = F_LOCK * wave["time"] + wave["excess"]
        whole = np.arange(np.ceil(cycles[0]), np.floor(cycles[-1]) + 1)
        oscillator = np.interp(whole, cycles, wave["time"])
    else:
        oscillator = crossings(wave["time"], wave["tp"] - wave["tn"], 0.0, "rise")
    reference_edges = crossings(wave["time"], wave["ref"], corner["vddl"] / 2, "rise")
    last = min(wave["time"][-1], oscillator[-1]) - 0.5 / F_REF
    reference_edges = reference_edges[(reference_edges >= stats["start"] - 1e-12) & (reference_edges < last)]
    feedback_edges = crossings(wave["time"], wave["fb"], corner["vddl"] / 2, "rise")
    return dict(wave=wave, ref=reference_edges, fb=feedback_edges, osc=oscillator, **stats)


def pulse_widths(wave, name, level, edges):
    """Time that a pulse output spends above level in each interval between edges."""
    above = (wave[name] > level).astype(float)
    time_axis = wave["time"]
    total = np.concatenate([[0.0], np.cumsum(np.diff(time_axis) * above[:-1])])
    spent = np.interp(edges, time_axis, total)
    return np.diff(spent)


def report_settling(prefix, result, run_stats, folder):
    decision = decide(run_stats["ref"], run_stats["fb"], run_stats["osc"], RATIO)
    times, errors, _ = phase_errors(run_stats["ref"], run_stats["fb"])
    np.savetxt(folder / f"{prefix}_phase.txt", np.column_stack([times, errors]))
    print(f"{prefix}_locked = {decision['locked']}")
    print(f"{prefix}_settling_time_us = {(decision['settling_time'] - run_stats['start']) * 1e6:.3f}")
    print(f"{prefix}_static_error_deg = {decision['static_error_deg']:.2f}")
    print(f"{prefix}_cycles_per_reference = {decision['cycles_per_reference']:.4f}")
    print(f"{prefix}_run_minutes = {run_stats['seconds'] / 60:.2f}")
    print(f"{prefix}_ms_per_point = {1e3 * run_stats['seconds'] / max(run_stats['points'], 1):.3f}")
    result.append(decision["locked"])


def report_ten_cycles(result, run_stats, fit, vddl):
    ref = run_stats["ref"]
    ref = ref[:11]
    if ref.size < 11:
        raise BenchError(f"only {ref.size} reference edges in the ten-cycle run")
    fb = run_stats["fb"]
    counts = cycles_per_reference(run_stats["osc"], ref)
    inside = fb[(fb > ref[0]) & (fb < ref[-1])]
    fb_counts = cycles_per_reference(run_stats["osc"], inside)
    times, errors, _ = phase_errors(ref, fb)
    wave = run_stats["wave"]
    pump = pulse_widths(wave, "up", vddl / 2, ref) - pulse_widths(wave, "dn", vddl / 2, ref)
    moved = np.interp(ref[-1], wave["time"], wave["vctrl"]) - np.interp(ref[0], wave["time"], wave["vctrl"])
    direction = np.sign(np.mean(errors))
    correction_ok = int(direction != 0 and np.sign(np.mean(pump)) == direction
                        and np.sign(moved) == direction * np.sign(fit["kvco"]))
    count_ok = int(np.all(np.abs(counts - RATIO) < 0.5) and np.all(np.abs(fb_counts - RATIO) < 0.25))
    print(f"transistor_reference_cycles = {counts.size}")
    print(f"transistor_cycles_per_reference_min = {counts.min():.3f}")
    print(f"transistor_cycles_per_reference_max = {counts.max():.3f}")
    print(f"transistor_cycles_per_feedback_min = {fb_counts.min():.3f}")
    print(f"transistor_cycles_per_feedback_max = {fb_counts.max():.3f}")
    print(f"transistor_phase_error_first_deg = {errors[0]:.2f}")
    print(f"transistor_phase_error_last_deg = {errors[-1]:.2f}")
    print(f"transistor_up_minus_down_ps = {1e12 * np.mean(pump):.1f}")
    print(f"transistor_vctrl_change_mv = {1e3 * moved:.2f}")
    print(f"transistor_correction_ok = {correction_ok}")
    print(f"transistor_count_ok = {count_ok}")
    print(f"transistor_run_minutes = {run_stats['seconds'] / 60:.2f}")
    print(f"transistor_ms_per_point = {1e3 * run_stats['seconds'] / max(run_stats['points'], 1):.3f}")
    result.append(correction_ok * count_ok)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--form", choices=("split", "settling", "ten", "full", "behavioural"), default="split",
                        help="split: the mixed settling run and ten transistor cycles, or either alone; "
                             "full: whole transistor run to settled lock; behavioural: every block as its twin")
    parser.add_argument("--band", type=int, default=2, help="preset band code, where the fit starts")
    parser.add_argument("--phase", type=float, default=10.0, help="starting phase error in degrees")
    parser.add_argument("--length", type=float, default=0.6e-6, help="settling run length in seconds")
    parser.add_argument("--vlock", type=float, help="skip the transistor fit and use this lock voltage")
    parser.add_argument("--kvco", type=float, default=PLAN_KVCO, help="gain with --vlock, Hz/V")
    parser.add_argument("--twins", default="", help="comma list of blocks kept behavioural in the ten-cycle run")
    args = parser.parse_args()

    corner = dict(name=os.environ.get("SIGNOFF_CORNER", "tt"),
                  vdd=float(os.environ.get("SIGNOFF_VDD", 1.5)),
                  vddl=float(os.environ.get("SIGNOFF_VDDL", 1.2)),
                  temp=float(os.environ.get("SIGNOFF_TEMP", 27)))
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "loop" / corner["name"]))
    folder.mkdir(parents=True, exist_ok=True)

    try:
        twins = tuple(name for name in args.twins.split(",") if name)
        unknown = set(twins) - set(TOP_BLOCKS)
        if unknown:
            raise BenchError(f"unknown blocks in --twins: {sorted(unknown)}")

        if args.vlock is not None or args.form == "behavioural":
            fit = dict(band=args.band, vlock=args.vlock if args.vlock is not None else 0.6,
                       kvco=args.kvco, kvco2=0.0)
        else:
            fit = fit_oscillator(corner, folder, args.band, lambda message: print(message, flush=True))
            print(f"fit_band = {fit['band']}")
            print(f"fit_lock_vctrl = {fit['vlock']:.4f}")
            print(f"fit_kvco_mhz_per_v = {fit['kvco'] / 1e6:.1f}")
            print(f"fit_run_minutes = {fit['seconds'] / 60:.2f}")
            print(f"fit_ms_per_point = {1e3 * fit['seconds'] / max(fit['points'], 1):.3f}")

        result = []
        if args.form in ("behavioural", "settling") or (args.form == "split" and not twins):
            prefix = "behavioural" if args.form == "behavioural" else "mixed"
            setup = view(fit, TOP_BLOCKS, fast=args.form != "behavioural")
            feedback, _ = feedback_probe(corner, folder, fit, setup, f"{prefix}_probe")
            stats = loop_run(corner, folder, fit, feedback, args.phase, args.length, prefix, setup,
                             "loop settling with behavioural oscillator and dividers")
            report_settling(prefix, result, stats, folder)

        if args.form in ("split", "ten", "full"):
            setup = view(fit, twins)
            if args.form != "full":
                stats = loop_run(corner, folder, fit, None, args.phase, 10.6 / F_REF, "transistor", setup,
                                 "ten reference cycles on transistors")
                report_ten_cycles(result, stats, fit, corner["vddl"])
            else:
                stats = loop_run(corner, folder, fit, None, args.phase, args.length, "full", setup,
                                 "closed loop on transistors")
                report_settling("full", result, stats, folder)

        print(f"locked = {int(bool(result) and all(result))}")
    except (BenchError, MeasureError) as exc:
        print(f"loop: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
