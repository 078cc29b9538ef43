#!/usr/bin/env python3
import argparse
import math
import os
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from types import SimpleNamespace

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.charge import cycle_charges, pulse_widths  # noqa: E402
from measure.wave import MeasureError, crossings, frequency, read_wrdata  # noqa: E402
from model.fit_check import compare_fits  # noqa: E402
from model.loop import SLOPE_SPANS_DEG, Detector, LoopError, LoopParams, sweep, zero_crossing  # noqa: E402
from benches.loop.fit import filter_elements  # noqa: E402
from sim import ngspice  # noqa: E402

F_REF = 350e6
RATIOS = (30, 31)
CP_CODE = 1
BANDS = 8
TRIM_BITS = 5
FREQUENCY_TRIM = 16
LEVEL_SHARES = (0, 1 / 12, 1 / 4, 1 / 2, 3 / 4, 11 / 12, 1)    # closer at the ends, where the gain bends
LEVELS = len(LEVEL_SHARES)
SEARCH_BANDS = (0, 7)
BAND_GROUPS = ((0, 1), (2, 3), (4, 5), (6, 7))
PARALLEL_RUNS = int(os.environ.get("MODEL_PARALLEL_RUNS", "4"))    # one thread each
SLOPE_BAND = 7
WINDOW_EDGE = 0.3
OSC_STOP = 1.3e-9
OSC_SETTLED = 0.8e-9
SEARCH_STOP = 1.8e-9
NOMINAL_OSC = 10.7e9
BLOCKS = ("coil_pi", "vco", "peakdet", "quad_div2", "lo_buf", "presc23", "cml2cmos", "div4", "edgemon",
          "pfd", "cp", "lpf", "vcmon", "bias")


class BenchError(RuntimeError):
    pass


# DECK PIECES

def bias_block():
    """The bias block, with its two buffer outputs on one diode load."""
    return f"""
Ven en 0 {{vddl}}
Xbias en ibias_vco ibias_pd ibias_qd ibias_spare ibias_spare ibias_ps1 ibias_ps2 ibias_ps3 ibias_ps4
+ ibias_c2c ibias_cp ibias_vcm vbias vvar vmid vthr vdd vddl 0 bias
XMspare ibias_spare ibias_spare 0 0 sg13_lv_nmos w=10u l=0.5u ng=2     ; two unused outputs
"""


def deck(title, corner, body, control, temp=None):
    return "\n".join([
        title,
        ngspice.header(corner, temp),
        ngspice.cells(BLOCKS),
        f'.include "{ROOT}/blocks/presc_chain.sp"',
        f'.include "{ROOT}/benches/tank_loads.sp"',
        f'.include "{ROOT}/benches/pfd_inputs.sp"',
        "Vdd vdd 0 {vdd}",
        "Vddl vddl 0 {vddl}",
        body,
        ".control",
        "set num_threads=1",
        control,
        ".endc",
        ".end",
        ""])


def unused_bias(names):
    return "".join(f"\nXMload_{name} {name} {name} 0 0 sg13_lv_nmos w=5u l=0.5u" for name in names) + "\n"


def code_sources(prefix, bits, value):
    return "\n".join(f"V{prefix}{bit} {prefix}{bit} 0 {{vddl * {(value >> bit) & 1}}}" for bit in range(bits))


# FILTER

SENSED_BIAS = ("ibias_ps1", "ibias_ps2", "ibias_ps3", "ibias_ps4", "ibias_c2c", "ibias_cp")


def sensed_bias(names):
    return "".join(f"\nVsense_{name} {name} sense_{name} 0\nXMload_{name} sense_{name} sense_{name} 0 0 sg13_lv_nmos "
                   f"w=5u l=0.5u" for name in names) + "\n"


def filter_deck(corner):
    body = bias_block() + unused_bias(["ibias_vco", "ibias_pd", "ibias_qd", "ibias_vcm"]) + sensed_bias(SENSED_BIAS) + f"""
* FILTER ALONE
* A 1 GOhm path gives the pump node its operating point with the hold switch open.
Iin 0 filter_in dc 0 ac 1
Rdc filter_in filter_dc 1G
Vdc filter_dc 0 {{vddl / 2}}
Vhold_off hold_off 0 0
Xfilter filter_in filter_vctrl hold_off vmid 0 lpf

* HOLD SWITCH
Vheld held_in 0 {{vddl / 2 + 0.01}}
Vhold_on hold_on 0 {{vddl}}
Xheld held_in held_vctrl hold_on vmid 0 lpf
"""
    control = """
op
let vmid_level = v(vmid)
let held_current = -i(Vheld)
echo "vmid $&vmid_level" > filter_record.txt
echo "hold $&held_current" >> filter_record.txt
""" + "\n".join(f'let bias_value = i(Vsense_{name})\necho "bias {index} $&bias_value" >> filter_record.txt'
                for index, name in enumerate(SENSED_BIAS)) + """
ac dec 20 1e4 3e9
wrdata filter_ac.dat v(filter_in) v(filter_vctrl)
echo "done" >> filter_record.txt
"""
    return deck("Loop filter response", corner, body, control)


def read_filter(folder):
    record = read_record(folder / "filter_record.txt", {"vmid": 1, "hold": 1, "bias": 2})
    data = np.loadtxt(folder / "filter_ac.dat", ndmin=2)
    if data.shape[1] != 6:
        raise BenchError(f"filter_ac.dat has {data.shape[1]} columns, expected 6")
    freqs = data[:, 0]
    z_in = data[:, 1] + 1j * data[:, 2]
    z_out = data[:, 4] + 1j * data[:, 5]
    held = record["hold"][0][0]
    if not held > 0:
        raise BenchError(f"the hold switch carries {held} A at 10 mV")
    bias = {SENSED_BIAS[int(index)]: current for index, current in record["bias"]}
    if sorted(bias) != sorted(SENSED_BIAS) or not all(20e-6 < current < 200e-6 for current in bias.values()):
        raise BenchError(f"bias currents out of range or missing: {bias}")
    return dict(vmid=record["vmid"][0][0], hold_resistance=0.01 / held, freqs=freqs, z_in=z_in, z_out=z_out,
                bias=bias)


def network(values, freqs):
    r1, c1, c2, r3, c3 = values
    s = 2j * np.pi * freqs
    z_in = 1 / (s * c2 + 1 / (r1 + 1 / (s * c1)) + 1 / (r3 + 1 / (s * c3)))
    return z_in, z_in / (1 + s * r3 * c3)


def fit_filter(freqs, z_in, z_out):
    """R1, C1, C2, R3 and C3 by Levenberg-Marquardt on the log of both responses.

    The start comes from the responses' own asymptotes, so that a resistor ten times off is found.
    """
    total = 1 / (2 * np.pi * freqs[0] * abs(z_in[0]))
    high = np.imag(1 / z_in[-1]) / (2 * np.pi * freqs[-1])
    start = np.log([10e3, 0.9 * total, max(high, 1e-15), 5e3, 0.05 * total])

    def residual(logs):
        model_in, model_out = network(np.exp(logs), freqs)
        return np.concatenate([np.log(model_in / z_in).real, np.log(model_in / z_in).imag,
                               np.log(model_out / z_out).real, np.log(model_out / z_out).imag])

    best = None
    for r1_guess in (1e3, 3e3, 10e3, 30e3):
        for r3_guess in (1e3, 5e3, 20e3):
            logs = start.copy()
            logs[0], logs[3] = math.log(r1_guess), math.log(r3_guess)
            logs, cost = levenberg_marquardt(residual, logs)
            if best is None or cost < best[1]:
                best = (logs, cost)
    logs, cost = best
    rms = math.sqrt(cost / residual(logs).size)
    return np.exp(logs), rms


def levenberg_marquardt(residual, x, iterations=200):
    damping = 1e-2
    r = residual(x)
    cost = float(r @ r)
    for _ in range(iterations):
        jacobian = np.empty((r.size, x.size))
        for k in range(x.size):
            step = np.zeros_like(x)
            step[k] = 1e-6
            jacobian[:, k] = (residual(x + step) - r) / 1e-6
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ r
        improved = False
        for _ in range(20):
            trial = x - np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), gradient)
            r_trial = residual(trial)
            cost_trial = float(r_trial @ r_trial)
            if np.isfinite(cost_trial) and cost_trial < cost:
                x, r, improved = trial, r_trial, cost - cost_trial > 1e-12 * cost
                cost = cost_trial
                damping = max(damping / 3, 1e-9)
                break
            damping *= 4
        if not improved:
            break
    return x, cost


# PHASE DETECTOR AND PUMP

FAR_SCAN_START = 20
PUMP_FLOOR = 10e-6         # a pump below this is taken as dead


def pump_schedule(full):
    """fb against ref, one entry a reference cycle, and None for a cycle with both edges left out.

    Every run measures both currents. The full run at mid window adds the small leads of the dead
    zone and a scan of growing leads for the far width, which starts after a clear.
    """
    lags = [0] * 3 + [400e-12, 0, -400e-12, 0]
    if full:
        lags += [20e-12, 0, -20e-12, 0, 5e-12, 0, -5e-12, 0]
        lags += [0] * (FAR_SCAN_START - len(lags)) + [(20 + 40 * k) * 1e-12 for k in range(21)]
    return lags + [None] * 3


def edge_pwl(times, level, rise=60e-12, length=None):
    points = [(0.0, 0.0)]
    for t in times:
        points += [(t, 0.0), (t + rise, level), (t + length, level), (t + length + rise, 0.0)]
    return " ".join(f"{t:.6e} {v}" for t, v in points)


def bias_sources(bias, names):
    """The bias block's output currents at this corner, from its operating point in the filter run.

    The bias block itself cannot stand in these decks: with the pfd, the pump and the converter beside
    it, the transient's operating point fails at ss_hot and ff_cold (npn13G2's thermal limiter gets
    NaN, gmin and source stepping fail), where the filter run's own operating point converges.
    """
    return "\n".join(f"I{name} vdd {name} {bias[name]:.5e}" for name in names)


CONVERTER_WARM = 8         # zero-skew cycles before the schedule, which let cml2cmos's input coupling settle
CONVERTER_EDGE = 2e-9      # the first warm-up edge


def warm_times(first, period):
    """Zero-skew edges of the warm-up, ending a period before first."""
    return [first - k * period for k in range(CONVERTER_WARM, 0, -1)]


def clock_sources(ref_times, fb_times, level, period, advance):
    """ref through 100 Ohm into the pfd and its other loads, and fb out of the feedback path, whose
    gate is driven advance ahead of each fb time so that fb crosses mid-rail at that time."""
    drive_times = [t - advance for t in fb_times]
    return f"""* CLOCKS
* ref has 60 ps edges through 100 Ohm. fb comes from cml2cmos, driven by a CML stage like the
* prescaler's last cell (the shared pfd inputs), so the pfd sees the loop's slow fb edge. Each drive
* edge leads its fb time by the converter's delay at this corner ({advance * 1e12:.1f} ps).
Vref ref_source 0 pwl({edge_pwl(ref_times, level, length=period / 2)})
Vdrive drive_source 0 pwl({edge_pwl(drive_times, level, length=period / 4 - 60e-12)})
Rref ref_source ref 100
Rdrive drive_source drive 100
Xrefloads ref vddl 0 ref_loads
Xfbpath drive fb ibias_c2c vdd vddl 0 fb_path"""


def detector_lines(bias, title):
    """The pfd and the pump at code CP_CODE, with their bias and cml2cmos's, into pump_out."""
    return f"""
* BIAS
{bias_sources(bias, ["ibias_cp", "ibias_c2c"])}

* {title}
Vcp_en cp_en 0 {{vddl}}
{code_sources("cp_code", 2, CP_CODE)}
Xpfd ref fb up upb dn dnb far clr vddl 0 pfd
Xcp up upb dn dnb pump_out ibias_cp cp_en cp_code0 cp_code1 vddl 0 cp
Clogic far 0 3f    ; logic input"""


def converter_deck(corner, bias):
    """The steady clock at zero source skew through the warm-up and one edge more, into the pfd and
    the pump with their output held at mid window."""
    period = 1 / F_REF
    first = CONVERTER_EDGE + CONVERTER_WARM * period
    times = warm_times(first, period) + [first]
    body = f"""{detector_lines(bias, f"PFD AND PUMP AT CODE {CP_CODE}, OUTPUT HELD")}
Rclr clr 0 1k
Vout pump_out 0 {{vddl / 2}}

{clock_sources(times, times, corner.vddl, period, 0.0)}
"""
    control = f"""
tran 2p {first + 0.5 * period:.6e} 0 20p
wrdata converter.dat v(ref) v(fb)
"""
    return deck("Delay of the feedback converter at zero skew", corner, body, control), first


def converter_delay(corner, runner, bias):
    """fb's mid-rail crossing after ref's at the edge after the warm-up, which every pfd deck takes
    off its drive edges."""
    text, first = converter_deck(corner, bias)
    wave = read_wrdata(runner("converter", text) / "converter.dat", ["ref", "fb"])
    level = corner.vddl / 2
    ref_edges = crossings(wave["time"], wave["ref"], level, "rise")
    fb_edges = crossings(wave["time"], wave["fb"], level, "rise")
    ref_edges = ref_edges[np.abs(ref_edges - first) < 0.25 / F_REF]
    fb_edges = fb_edges[np.abs(fb_edges - first) < 0.5 / F_REF]
    if ref_edges.size != 1 or fb_edges.size != 1:
        raise BenchError(f"the converter run shows {ref_edges.size} ref and {fb_edges.size} fb edges "
                         "at the edge after the warm-up, not one each")
    delay = float(fb_edges[0] - ref_edges[0])
    if not 0 < delay < 0.5 / F_REF:
        raise BenchError(f"the converter's delay {delay * 1e12:.1f} ps lies outside half a period")
    return delay


def pump_deck(corner, bias, held, full, advance):
    period = 1 / F_REF
    lags = pump_schedule(full)
    first = CONVERTER_EDGE + CONVERTER_WARM * period
    ref_times = [first + k * period for k, lag in enumerate(lags) if lag is not None]
    fb_times = [first + k * period + lag for k, lag in enumerate(lags) if lag is not None]
    warm = warm_times(first, period)
    stop = first + len(lags) * period
    clear_at = first + (FAR_SCAN_START - 0.7) * period
    level = corner.vddl
    body = f"""{detector_lines(bias, f"PFD AND PUMP AT CODE {CP_CODE}, OUTPUT HELD")}
Vclr clr_source 0 pwl(0 0 {clear_at:.6e} 0 {clear_at + 1e-10:.6e} {level} {clear_at + 1.1e-9:.6e} {level} {clear_at + 1.2e-9:.6e} 0)
Rclr clr_source clr 1k
Vout pump_out 0 {held:.4f}

{clock_sources(warm + ref_times, warm + fb_times, level, period, advance)}
"""
    control = f"""
tran 2p {stop:.6e} 0 20p
wrdata pump.dat i(Vout) v(up) v(dn) v(far)
"""
    return deck("Phase detector and pump charge per cycle", corner, body, control), lags, first, stop


def read_pump(folder, lags, first, vddl, full):
    wave = read_wrdata(folder / "pump.dat", ["current", "up", "dn", "far"])
    charges = cycle_charges(wave["time"], wave["current"], first + np.arange(len(lags)) / F_REF, 1 / F_REF)
    period = 1 / F_REF

    def at(lag):
        indices = [k for k, value in enumerate(lags) if value == lag]
        if not indices:
            raise BenchError(f"no cycle at lag {lag}")
        return indices[0]

    def baseline(k):
        return 0.5 * (charges[k - 1] + charges[k + 1])

    up = (charges[at(400e-12)] - baseline(at(400e-12))) / 400e-12
    dn = (baseline(at(-400e-12)) - charges[at(-400e-12)]) / 400e-12
    if not (up > PUMP_FLOOR and dn > PUMP_FLOOR):
        raise BenchError(f"pump currents up {up * 1e6:.2f} uA and down {dn * 1e6:.2f} uA, "
                         f"both must pass {PUMP_FLOOR * 1e6:.0f} uA")

    # dead zone: the largest tested lead whose net charge falls under half of what the current gives
    dead_zone = 0.0
    if full:
        for lag in (5e-12, 20e-12):
            for signed, current in ((lag, up), (-lag, dn)):
                k = at(signed)
                share = (charges[k] - baseline(k)) / (current * signed)
                if share < 0.5:
                    dead_zone = max(dead_zone, lag)

    # both-on time at zero lag
    zero = [1, 2]
    starts = [first + k * period - 0.3 * period for k in zero]
    widths_up = [w for s in starts for w in pulse_widths(wave["time"], wave["up"], vddl / 2, s, s + 0.6 * period)]
    widths_dn = [w for s in starts for w in pulse_widths(wave["time"], wave["dn"], vddl / 2, s, s + 0.6 * period)]
    if len(widths_up) != 2 or len(widths_dn) != 2:
        raise BenchError(f"expected two up and two down pulses at zero lag, got {len(widths_up)} and {len(widths_dn)}")
    reset = 0.5 * (np.mean(widths_up) + np.mean(widths_dn))

    # leakage with both edges left out: mean current over the last two quiet cycles
    quiet = wave["time"] >= wave["time"][-1] - 2 * period
    leakage = float(np.mean(wave["current"][quiet]))

    result = dict(up=up, dn=dn, reset=reset, dead_zone=dead_zone, leakage=leakage)
    if full:
        scan = [k for k in range(FAR_SCAN_START, len(lags)) if lags[k] is not None]
        far_rise = crossings(wave["time"], wave["far"], vddl / 2, "rise")
        clear_end = first + (FAR_SCAN_START - 0.7) * period + 1.2e-9
        far_rise = far_rise[far_rise > clear_end]
        if far_rise.size == 0:
            raise BenchError(f"far never rose over leads up to {max(lags[FAR_SCAN_START:-3]) * 1e12:.0f} ps")
        previous = None
        for k in scan:
            centre = first + k * period
            width = pulse_widths(wave["time"], wave["up"], vddl / 2, centre - 0.3 * period, centre + 0.6 * period)
            if len(width) != 1:
                raise BenchError(f"cycle {k}: {len(width)} up pulses")
            if far_rise[0] < centre + 0.6 * period:
                if previous is None:
                    raise BenchError("far rose at the first lead of the scan, lower the scan's start")
                result["far_width"] = 0.5 * (previous + width[0])
                break
            previous = width[0]
        else:
            raise BenchError("far rose outside the scan")
    return result


# CHARGE AGAINST PHASE ERROR

LOCATE_DEG = (0.0, 0.5, -0.5, 1.0, -1.0, 2.0, -2.0, 4.0, -4.0, 8.0, -8.0)
# The points under 1 degree resolve the curve near the balance, where the settling run at ss_hot
# delivered only -0.1 fC a cycle at 0.35 degree below its static error (design failures, "Settling
# tail below the static error"). These runs show 1.2 to 1.5 fC a degree there.
CURVE_DEG = (0.25, 0.5, 0.75, 1.0, 2.0, 3.0, 5.0, 7.0, 10.0, 15.0, 20.0, 30.0)
REPEATS = 3                 # cycles at each error, the last is read
WARM_CYCLES = 3             # zero-skew cycles after the filter's release, before the schedule
DETECTOR_FIRST = CONVERTER_EDGE + CONVERTER_WARM / F_REF


def detector_schedule(centre, offsets):
    """Phase errors in degrees, alternating in sign so that vctrl stays near where it started."""
    errors = [centre]
    for offset in offsets:
        if offset:
            errors += [centre + offset, centre - offset]
    return errors


def detector_lags(errors_deg):
    """fb against ref, one entry a reference cycle: the warm-up, then each error for REPEATS cycles."""
    return [0.0] * WARM_CYCLES + [error / 360.0 / F_REF for error in errors_deg for _ in range(REPEATS)]


def detector_deck(corner, bias, errors_deg, vctrl, load, advance):
    """pfd, cp and lpf at vctrl, with fb lagging ref by each error for REPEATS cycles."""
    period = 1 / F_REF
    first = DETECTOR_FIRST
    lags = detector_lags(errors_deg)
    ref_times = [first + k * period for k in range(len(lags))]
    fb_times = [first + k * period + lag for k, lag in enumerate(lags)]
    warm = warm_times(first, period)
    stop = first + (len(lags) + 0.5) * period
    level = corner.vddl
    release = first - 1e-9
    enable = CONVERTER_EDGE - 0.5e-9
    lines = detector_lines(bias, f"PFD AND PUMP AT CODE {CP_CODE} INTO THE FILTER")
    body = f"""{lines.replace("Vcp_en cp_en 0 {vddl}", f"Vcp_en cp_en 0 pwl(0 0 {enable:.4e} 0 {enable + 1e-10:.4e} {level})")}
Rclr clr 0 1k     ; far is left set, it does not act on the pump

* The pump is enabled half a nanosecond before the first warm-up edge. The pfd's operating point can
* hold up set, which at ss_hot pumped the filter to 1.12 V against the hold switch before any edge.

* The filter starts on hold at vctrl and is released a nanosecond before the first edge after the
* converter's warm-up. Vmeter carries the pump current into the filter.
Vmeter pump_out filter_in 0
Xfilter filter_in vctrl hold vmid 0 lpf
Vvmid vmid_source 0 {vctrl:.5f}
Rvmid vmid_source vmid 1k
Vhold hold_source 0 pwl(0 {level} {release:.6e} {level} {release + 1e-10:.6e} 0)
Rhold hold_source hold 1k
Cload vctrl 0 {load:.4e}    ; oscillator and vcmon on vctrl, from the filter's run at this corner

{clock_sources(warm + ref_times, warm + fb_times, level, period, advance)}
"""
    control = f"""
tran 2p {stop:.6e} 0 20p
wrdata detector.dat i(Vmeter) v(vctrl) v(ref) v(fb)
"""
    return deck("Charge per cycle against phase error into the loop filter", corner, body, control), lags, first


def cycle_phases(wave, first, cycles, level):
    """fb against ref at the pfd's inputs in each cycle named, in degrees, from their mid-rail crossings."""
    ref_edges = crossings(wave["time"], wave["ref"], level, "rise")
    fb_edges = crossings(wave["time"], wave["fb"], level, "rise")
    phases = []
    for k in cycles:
        ref = ref_edges[np.abs(ref_edges - (first + k / F_REF)) < 0.25 / F_REF]
        if ref.size != 1:
            raise BenchError(f"cycle {k}: {ref.size} ref edges where one belongs")
        fb = fb_edges[np.abs(fb_edges - ref[0]) < 0.5 / F_REF]
        if fb.size != 1:
            raise BenchError(f"cycle {k}: {fb.size} fb edges within half a period of ref")
        phases.append(float(fb[0] - ref[0]) * 360.0 * F_REF)
    return np.array(phases)


def read_detector(folder, lags, errors_deg, vddl):
    """Net charge of the last cycle at each error against the phase error measured at the pfd's inputs
    in that cycle, and vctrl's range between the cycles."""
    wave = read_wrdata(folder / "detector.dat", ["current", "vctrl", "ref", "fb"])
    charges = cycle_charges(wave["time"], wave["current"], DETECTOR_FIRST + np.arange(len(lags)) / F_REF, 1 / F_REF)
    last = [WARM_CYCLES + REPEATS * (index + 1) - 1 for index in range(len(errors_deg))]
    phases = cycle_phases(wave, DETECTOR_FIRST, last, vddl / 2)
    order = np.argsort(phases)
    between = DETECTOR_FIRST + (np.arange(len(lags)) + 0.5) / F_REF
    return (phases[order], charges[last][order],
            float(np.ptp(np.interp(between, wave["time"], wave["vctrl"]))))


def measure_detector(corner, runner, bias, vctrl, load, advance):
    """Q(phi) at vctrl: a first run finds the static offset, a second measures 0.25 to 30 degrees either side.

    The offset is where the net charge a cycle crosses zero, so it holds the pump's leakage and mismatch.
    """
    located = detector_schedule(0.0, LOCATE_DEG)
    text, lags, _ = detector_deck(corner, bias, located, vctrl, load, advance)
    phases, charges, _ = read_detector(runner("detector_locate", text), lags, located, corner.vddl)
    try:
        offset = zero_crossing(phases, charges)
    except LoopError as error:
        raise BenchError(f"no static offset within {max(LOCATE_DEG)} degrees: {error}") from error

    errors = detector_schedule(offset, CURVE_DEG)
    text, lags, _ = detector_deck(corner, bias, errors, vctrl, load, advance)
    phases, charges, swing = read_detector(runner("detector_curve", text), lags, errors, corner.vddl)
    return dict(phase_deg=[float(value) for value in phases], charge=[float(value) for value in charges],
                vctrl=vctrl, located_offset_deg=offset, vctrl_swing=swing)


# DIVIDER

def divider_deck(corner, bias):
    step = 1 / (50 * 31 * F_REF)
    body = f"""
* BIAS
{bias_sources(bias, ["ibias_ps1", "ibias_ps2", "ibias_ps3", "ibias_ps4", "ibias_c2c"])}

* TANK DRIVE
* 150 mV a side, the least amplitude that the trim leaves, through 50 Ohm.
Btank_p tank_p 0 V = {{vdd}} + 0.15 * sin(2 * pi * {31 * F_REF} * time)
Btank_n tank_n 0 V = {{vdd}} - 0.15 * sin(2 * pi * {31 * F_REF} * time)
Rtank_p tank_p ckp 50
Rtank_n tank_n ckn 50

* N = 31
Vp0 p0_drive 0 {{vddl}}
Rp0 p0_drive p0 1k
Vp1 p1_drive 0 {{vddl}}
Rp1 p1_drive p1 1k
Vp2 p2_drive 0 {{vddl}}
Rp2 p2_drive p2 1k
Vp3 p3_drive 0 {{vddl}}
Rp3 p3_drive p3 1k
Vreset reset_drive 0 pwl(0 0 2n 0 2.1n {{vddl}})
Rreset reset_drive rst_n 1k

* DIVIDER PATH AND ITS LOADS
Xchain ckp ckn p0 p1 p2 p3 fbp fbn ibias_ps1 ibias_ps2 ibias_ps3 ibias_ps4 vdd vddl 0 presc_chain
Xconvert fbp fbn fb ibias_c2c vdd vddl 0 cml2cmos
Xdivide fb divided rst_n vddl 0 div4
Xmonitor fb ok vddl 0 edgemon
Cpfd fb 0 5f                     ; pfd feedback input
Clogic_divided divided 0 5f      ; logic input
Clogic_ok ok 0 5f                ; logic input
"""
    control = f"""
tran {step:.5e} 11n 0 {step:.5e}
wrdata divider.dat v(ckp)-v(ckn) v(xchain.out1p)-v(xchain.out1n) v(xchain.out2p)-v(xchain.out2n) v(xchain.out3p)-v(xchain.out3n) v(fbp)-v(fbn) v(fb)
"""
    return deck("Feedback divider delay at N = 31", corner, body, control)


def read_divider(folder, vddl):
    names = ["clock", "out1", "out2", "out3", "out4", "fb"]
    wave = read_wrdata(folder / "divider.dat", names)
    t = wave["time"]
    edges = crossings(t, wave["fb"], vddl / 2, "rise")
    edges = edges[edges > 5e-9]
    if edges.size < 2:
        raise BenchError(f"only {edges.size} feedback edges after 5 ns")
    period = float(np.mean(np.diff(edges)))
    if abs(period * F_REF - 1) > 0.01:
        raise BenchError(f"feedback period {period * 1e9:.3f} ns, expected {1e9 / F_REF:.3f} ns at N = 31")

    # Each stage's delay runs from the latest crossing of its clock before its own crossing. At the
    # tank this can read half a tank period short, which is under 0.2 degrees of margin at 7 MHz.
    delays = []
    stages = ("out4", "out3", "out2", "out1", "clock")
    for edge in edges:
        total, moment = 0.0, edge
        for clock in stages:
            before = crossings(t, wave[clock], 0.0, "both")
            before = before[before <= moment]
            if before.size == 0:
                raise BenchError(f"no {clock} crossing before the edge at {moment:.4e} s")
            total += moment - before[-1]
            moment = before[-1]
        delays.append(total)
    return float(np.mean(delays))


# OSCILLATOR

def oscillator_body():
    return bias_block() + unused_bias(["ibias_ps1", "ibias_ps2", "ibias_ps3", "ibias_ps4", "ibias_c2c",
                                             "ibias_cp", "ibias_vcm"]) + f"""
Cvmid vmid 0 20p           ; the loop filter's C1 on hold

* CONTROLS
Vctrl vctrl 0 0.6
{code_sources("band", 3, 0)}
{code_sources("trim", TRIM_BITS, FREQUENCY_TRIM)}

* TANK AND ITS LOADS
Vcoil vdd coil_tap 0
Xcoil tp tn coil_tap 0 coil_pi
Xdut tp tn vctrl vvar band0 band1 band2 trim0 trim1 trim2 trim3 trim4 ibias_vco vbias vdd vddl 0 vco
Xloads tp tn vthr vbias en amp_hi ibias_pd ibias_qd vdd vddl 0 tank_loads

* START-UP KICK
Ikick tn tp pulse(0 3m 0 10p 10p 30p 1)
"""


def set_code(prefix, bits, value_expression):
    lines = []
    for bit in range(bits):
        lines.append(f"alter V{prefix}{bit} dc = vddl_level * (floor(({value_expression}) / {2 ** bit}) - "
                     f"2 * floor(({value_expression}) / {2 ** (bit + 1)}))")
    return "\n".join(lines)


def oscillator_deck(corner, temp, levels, frequency_bands, search_bands):
    step = 1 / (50 * NOMINAL_OSC)
    # Vectors made after the first analysis belong to its plot and vanish with the next one, so
    # every vector of the search is made here, in the constant plot.
    lines = ["let vddl_level = @vddl[dc]", "let code = 0", "let bit = 0", "let trial = 0", "let amp_hi_end = 0",
             'echo "start" > osc_record.txt']
    for band in frequency_bands:
        lines.append(set_code("band", 3, str(band)))
        lines.append(set_code("trim", TRIM_BITS, str(FREQUENCY_TRIM)))
        for index, level in enumerate(levels):
            lines += [f"alter Vctrl dc = {level:.5f}",
                      f"tran {step:.5e} {OSC_STOP:.3e} 0 {step:.5e}",
                      f"wrdata osc_b{band}_v{index}.dat v(tp) v(tn)",
                      f'echo "frequency {band} {index} {level:.5f}" >> osc_record.txt']
    middle = 0.5 * (levels[0] + levels[-1])
    for band in search_bands:
        lines += [set_code("band", 3, str(band)), f"alter Vctrl dc = {middle:.5f}", "let code = 0", "let bit = 16",
                  "while bit >= 1",
                  "  let trial = code + bit",
                  set_code("trim", TRIM_BITS, "trial"),
                  f"  tran {step:.5e} {SEARCH_STOP:.3e} 0 {step:.5e}",
                  "  let amp_hi_end = -1",
                  f"  meas tran amp_hi_end avg v(amp_hi) from={SEARCH_STOP - 0.1e-9:.3e} to={SEARCH_STOP:.3e}",
                  f'  echo "step {band} $&trial $&amp_hi_end" >> osc_record.txt',
                  "  if amp_hi_end < vddl_level / 2",
                  "    let code = trial",
                  "  end",
                  "  let bit = floor(bit / 2)",
                  "end",
                  f'echo "code {band} $&code" >> osc_record.txt']
    lines.append('echo "done" >> osc_record.txt')
    return deck("Oscillator bands and amplitude trim", corner, oscillator_body(), "\n".join(lines), temp=temp)


def read_oscillator(folder, levels):
    path = folder / "osc_record.txt"
    if not path.exists():
        raise BenchError(f"{path}: no record, the deck did not run")
    curves, steps, codes, done = {}, {}, {}, False
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields or fields[0] == "start":
            continue
        if fields[0] == "done":
            done = True
        elif fields[0] == "frequency" and len(fields) == 4:
            band, index = int(fields[1]), int(fields[2])
            wave = read_wrdata(folder / f"osc_b{band}_v{index}.dat", ["tp", "tn"])
            settled = wave["time"] >= OSC_SETTLED
            freq = frequency(wave["time"][settled], (wave["tp"] - wave["tn"])[settled])
            curves.setdefault(band, []).append((float(fields[3]), freq))
        elif fields[0] == "step" and len(fields) == 4:
            level = float(fields[3])
            if level < -0.5:
                raise BenchError(f"band {fields[1]}: a measure of amp_hi failed")
            steps.setdefault(int(fields[1]), []).append((int(float(fields[2])), level))
        elif fields[0] == "code" and len(fields) == 3:
            codes[int(fields[1])] = int(float(fields[2]))
        else:
            raise BenchError(f"{path}: cannot read {line!r}")
    if not done:
        raise BenchError(f"{path}: the deck stopped early")
    for band, points in curves.items():
        if len(points) != len(levels):
            raise BenchError(f"band {band}: {len(points)} frequency points, expected {len(levels)}")
    for band in codes:
        if len(steps.get(band, [])) != TRIM_BITS:
            raise BenchError(f"band {band}: {len(steps.get(band, []))} trim steps, expected {TRIM_BITS}")
    return curves, codes


def merged_oscillator(jobs, levels):
    curves, codes = {}, {}
    for job in jobs:
        found, searched = read_oscillator(job.result(), levels)
        curves.update(found)
        codes.update(searched)
    return curves, codes


# BIAS START

def bias_start_deck(corner):
    body = bias_block().replace("Ven en 0 {vddl}", "Ven en_drive 0 pwl(0 0 10n 0 10.15n {vddl})\nRen en_drive en 1k") \
        + unused_bias(["ibias_vco", "ibias_pd", "ibias_qd", "ibias_ps1", "ibias_ps2", "ibias_ps3", "ibias_ps4",
                       "ibias_c2c", "ibias_cp", "ibias_vcm"]) + """
Cvmid vmid 0 20p           ; the loop filter's C1 on hold
"""
    control = """
tran 1n 5u 0 2n
wrdata bias_start.dat v(vbias) v(vvar) v(vmid) v(vthr) v(ibias_vco)
"""
    return deck("Bias start-up", corner, body, control)


def read_bias_start(folder):
    names = ["vbias", "vvar", "vmid", "vthr", "ibias_vco"]
    wave = read_wrdata(folder / "bias_start.dat", names)
    t = wave["time"]
    start = 10e-9
    latest = 0.0
    for name in names:
        final = float(np.mean(wave[name][t >= t[-1] - 0.5e-6]))
        outside = np.nonzero((np.abs(wave[name] - final) > 0.01 * abs(final)) & (t >= start))[0]
        if outside.size and outside[-1] == t.size - 1:
            raise BenchError(f"{name} is still moving at the end of the start-up run")
        if outside.size:
            latest = max(latest, t[outside[-1] + 1] - start)
    return latest


# COMMON

def read_record(path, shape):
    if not path.exists():
        raise BenchError(f"{path}: no record, the deck did not run")
    found, done = {key: [] for key in shape}, False
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "done":
            done = True
            continue
        if fields[0] not in shape or len(fields) != shape[fields[0]] + 1:
            raise BenchError(f"{path}: cannot read {line!r}")
        try:
            found[fields[0]].append(tuple(float(value) for value in fields[1:]))
        except ValueError as error:
            raise BenchError(f"{path}: cannot read {line!r}") from error
    if not done:
        raise BenchError(f"{path}: the deck stopped early")
    return found


class Runner:
    def __init__(self, folder):
        self.folder = folder
        self.seconds = 0.0
        self.lock = threading.Lock()

    def __call__(self, name, text, outputs=()):
        began = time.time()
        run, _ = ngspice.run(text, folder=self.folder / name, name=name, outputs=outputs)
        with self.lock:
            self.seconds += time.time() - began
        return self.folder / name


# FIT

class Tally:
    """Seconds of ngspice, as filter_elements counts them."""

    def __init__(self):
        self.seconds = 0.0

    def add(self, result, points):
        self.seconds += result.seconds


def filter_and_bias(corner, runner):
    """The filter's response and elements, the bias currents and vmid at the corner."""
    filtered = read_filter(runner("filter", filter_deck(corner)))
    values, rms = fit_filter(filtered["freqs"], filtered["z_in"], filtered["z_out"])
    if rms > 0.05:
        raise BenchError(f"the third-order network fits the filter's response only to {rms:.3f} rms in log")
    tally = Tally()
    elements = filter_elements(corner, runner.folder / "filter_parts", tally)
    runner.seconds += tally.seconds
    return filtered, elements, dict(zip(("r1", "c1", "c2", "r3", "c3"), values), fit_rms_log=rms)


def pump_jobs(corner, runner, pool, bias, load):
    """The pump's runs at three levels and the detector's two runs at the middle, on the pool, after
    the converter's delay that they all take off their drive edges."""
    advance = converter_delay(corner, runner, bias)
    window = (WINDOW_EDGE, corner.vddl - WINDOW_EDGE)
    jobs = {}
    for held, full in ((window[0], False), (0.5 * corner.vddl, True), (window[1], False)):
        text, lags, first, _ = pump_deck(corner, bias, held, full, advance)
        jobs[held] = (pool.submit(runner, f"pump_{held:.3f}", text), lags, first, full)
    detector = pool.submit(measure_detector, corner, runner, bias, 0.5 * corner.vddl, load, advance)
    return jobs, detector, advance


def pump_parameters(corner, jobs):
    """What the loop model takes from the pfd and the pump at the corner: currents over the window,
    reset, dead zone, far width, leakage and Q(phi) at the middle of the window."""
    pump_runs, detector_job, advance = jobs
    pump = {held: read_pump(job.result(), lags, first, corner.vddl, full)
            for held, (job, lags, first, full) in pump_runs.items()}
    middle = pump[0.5 * corner.vddl]
    found = detector_job.result()
    detector = dict(phase_deg=found["phase_deg"], charge=found["charge"], vctrl=found["vctrl"], up=middle["up"],
                    dn=middle["dn"])
    try:
        curve = Detector(detector["phase_deg"], detector["charge"], detector["up"], detector["dn"], 1 / F_REF)
        found.update(offset_deg=curve.offset(), gain=curve.slope(),
                     slopes={span: curve.slope(span_deg=span) for span in SLOPE_SPANS_DEG})
    except LoopError as error:
        raise BenchError(f"the detector curve at {corner.name}: {error}") from error
    return dict(
        icp=middle["up"], up_down_mismatch=middle["dn"] / middle["up"] - 1, leakage=middle["leakage"],
        pfd_reset=middle["reset"], dead_zone=middle["dead_zone"], far_width=middle["far_width"],
        pump_curve=dict(vctrl=sorted(pump), up=[pump[held]["up"] for held in sorted(pump)],
                        dn=[pump[held]["dn"] for held in sorted(pump)]),
        detector=detector), dict(pump=pump, detector=found, converter_delay=advance)


def block_parameters(corner, folder, tally):
    """Filter, pfd and pump parameters of the loop model at the corner, from the same runs as this
    bench's, for the loop bench's comparison. The filter's elements come with them (varactor is the
    oscillator's own load on vctrl)."""
    runner = Runner(Path(folder))
    try:
        filtered, elements, _ = filter_and_bias(corner, runner)
        with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
            jobs = pump_jobs(corner, runner, pool, filtered["bias"], elements["varactor"] + elements["vcmon"])
            fields, _ = pump_parameters(corner, jobs)
    finally:
        tally.add(SimpleNamespace(seconds=runner.seconds), 0)
    return {**elements, **fields}


def measure(corner, folder):
    runner = Runner(folder)
    window = (WINDOW_EDGE, corner.vddl - WINDOW_EDGE)
    levels = [window[0] + share * (window[1] - window[0]) for share in LEVEL_SHARES]
    filtered, elements, filter_fit = filter_and_bias(corner, runner)
    bias = filtered["bias"]

    # The runs after the filter's share nothing, so a few go side by side, each on one thread.
    mid_level = levels[LEVELS // 2: LEVELS // 2 + 1]

    # The amplitude trim is searched at 27 C on the end bands, and a straight line over the band code
    # fills in the rest. Band 7 is searched at a second temperature for the slope, and its frequency at
    # mid window and trim 16 gives the oscillator's own drift.
    typical = corner.temp == 27
    if typical:
        other, other_temp, main_search, other_search = 105.0, 105.0, SEARCH_BANDS, [SLOPE_BAND]
    else:
        other, other_temp, main_search, other_search = corner.temp, 27.0, [SLOPE_BAND], SEARCH_BANDS

    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        # The pump's runs go first, because the detector's two runs follow them one after the other.
        jobs = pump_jobs(corner, runner, pool, filtered["bias"], elements["varactor"] + elements["vcmon"])

        # The bands run in pairs and each search on its own, longest first, so that no one run sets
        # the bench's time.
        main_jobs = [pool.submit(runner, f"osc_b{bands[0]}", oscillator_deck(corner, None, levels, bands, []))
                     for bands in BAND_GROUPS]
        main_jobs += [pool.submit(runner, f"osc_search_{band}", oscillator_deck(corner, None, levels, [], [band]))
                      for band in main_search]
        other_jobs = [pool.submit(runner, f"osc_{other_temp:.0f}", oscillator_deck(corner, other_temp, mid_level,
                                                                                   [SLOPE_BAND], []))]
        other_jobs += [pool.submit(runner, f"osc_{other_temp:.0f}_search_{band}",
                                   oscillator_deck(corner, other_temp, mid_level, [], [band]))
                       for band in other_search]
        divider_job = pool.submit(runner, "divider", divider_deck(corner, bias))
        bias_start_job = pool.submit(runner, "bias_start", bias_start_deck(corner))

        curves, main_codes = merged_oscillator(main_jobs, levels)
        drift, other_codes = merged_oscillator(other_jobs, mid_level)
        if typical:
            codes_27, codes_other = main_codes, other_codes
            f_27, f_other = curves[SLOPE_BAND][LEVELS // 2][1], drift[SLOPE_BAND][0][1]
        else:
            codes_27, codes_other = other_codes, main_codes
            f_27, f_other = drift[SLOPE_BAND][0][1], curves[SLOPE_BAND][LEVELS // 2][1]
        tempco = (f_other / f_27 - 1) / (other - 27.0)
        slope = (codes_other[SLOPE_BAND] - codes_27[SLOPE_BAND]) / (other - 27.0)
        thresholds = np.polynomial.Polynomial.fit(SEARCH_BANDS, [codes_27[band] + 1 for band in SEARCH_BANDS], 1)
        amplitude = {band: dict(trim=float(thresholds(band)), slope=slope) for band in range(BANDS)}
        bands = {band: {"vctrl": [v for v, _ in points], "freq": [f for _, f in points]}
                 for band, points in sorted(curves.items())}

        # The jitter estimate's runs need only the bands, the window and the trims, so they start
        # here, beside the detector curve, on threads of their own.
        with ThreadPoolExecutor(max_workers=1) as side:
            oscillator_view = SimpleNamespace(f_ref=F_REF, window=window, bands=bands, amplitude=amplitude,
                                              icp=None, notes=dict(cp_code=CP_CODE))
            jitter_runs = side.submit(noise_runs, corner, folder, oscillator_view)

            pump_fields, pump_found = pump_parameters(corner, jobs)
            divider_delay = read_divider(divider_job.result(), corner.vddl)
            bias_start = read_bias_start(bias_start_job.result())

    params = LoopParams(
        f_ref=F_REF, ratio=31, **pump_fields,
        r1=elements["r1"], c1=elements["c1"], c2=elements["c2"], r3=elements["r3"], c3=elements["c3"],
        divider_delay=divider_delay, window=window, vmid=filtered["vmid"],
        bands=bands,
        amplitude=amplitude, bias_start=bias_start, hold_resistance=filtered["hold_resistance"],
        vddl=corner.vddl, temp=corner.temp, freq_tempco=tempco, corner=corner.name,
        generated_by=generated_by(corner),
        notes=dict(
            pump={f"{held:.3f}": dict(entry) for held, entry in pump_found["pump"].items()},
            detector=pump_found["detector"],
            converter_delay=pump_found["converter_delay"],
            filter_alone={**{name: elements[name] for name in ("r1", "c1", "c2", "r3")}, "c3": elements["c3_alone"]},
            filter_fit=filter_fit,
            vctrl_load=dict(varactor=elements["varactor"], vcmon=elements["vcmon"], vctrl=elements["load_vctrl"]),
            trim_codes={f"{band}_27c": codes_27[band] for band in sorted(codes_27)}
            | {f"{band}_{other:.0f}c": codes_other[band] for band in sorted(codes_other)},
            commit=commit(),
            cp_code=CP_CODE))
    return params, runner.seconds, jitter_runs


def curve_extension(params):
    """The slopes that continue Q(phi) beyond its measured ends, over Icp."""
    curve = params.detector_curve()
    return (f"{curve.slope_above / params.icp:.3f} Icp above and {curve.slope_below / params.icp:.3f} Icp below, "
            f"its own slopes over the outer ends")


REFIT_COMMAND = ("MODEL_WRITE=model/fitted signoff sim signoff/lo.toml model --corner {corner} --samples 0 "
                 "-j 1 --out build/sim/model_{corner}")


def generated_by(corner):
    return f"generated by benches/model.py with: {REFIT_COMMAND.format(corner=corner.name)} (make refit)"


def commit():
    """The tree's commit, with a mark when files differ from it. The fits themselves are left out,
    because a refit of three corners writes them one after another."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".",
                                ":(exclude)model/fitted"], cwd=ROOT, capture_output=True, text=True,
                               check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return head + ("+changes" if dirty else "")


# REPORT

def noise_runs(corner, folder, oscillator_view):
    """The jitter estimate's runs at both ratios (model.noise, imported here so that a failed import
    fails the jitter figure alone)."""
    from model.noise import measure_ratios
    return measure_ratios(corner, folder, oscillator_view)


def lock_time(params, folder):
    path = folder / "fitted.json"
    params.to_json(path)
    script = ROOT / "benches" / "logic" / "run.py"
    if not script.exists():
        raise BenchError(f"{script.relative_to(ROOT)} does not exist, so the lock time cannot be run")
    proc = subprocess.run([sys.executable, str(script), "--lock-time", str(path)], cwd=ROOT,
                          capture_output=True, text=True)
    values = [line.split("=", 1)[1] for line in proc.stdout.splitlines() if line.strip().startswith("lock_time_us")]
    output = proc.stdout + proc.stderr
    if proc.returncode != 0 and "no lock time measured" in output:
        return None, output.strip().splitlines()[-1]
    if proc.returncode != 0 or len(values) != 1:
        raise BenchError(f"the logic bench's lock-time run failed (exit {proc.returncode}):\n"
                         f"{(proc.stdout + proc.stderr)[-1500:]}")
    return float(values[0]), None


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Loop model fitted to the block benches at a corner")
    parser.add_argument("--corner", help="corner name when run by hand; signoff sets the corner itself")
    parser.add_argument("--write", default=os.environ.get("MODEL_WRITE"),
                        help="write the fitted parameters to this JSON file, or to CORNER.json in this folder "
                             "(or set MODEL_WRITE)")
    options = parser.parse_args(arguments)
    try:
        corner = ngspice.corner_named(options.corner) if options.corner else ngspice.corner_from_env()
    except ngspice.SimulationError as error:
        print(f"model: {error}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "model" / corner.name)
    folder.mkdir(parents=True, exist_ok=True)

    try:
        params, seconds, jitter_runs = measure(corner, folder)
        swept = sweep(params)
    except (BenchError, MeasureError, LoopError, ngspice.SimulationError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    # The committed fit is compared before a refit writes over it.
    status = 0
    try:
        committed = LoopParams.from_json(ROOT / "model" / "fitted" / f"{corner.name}.json")
        compared = compare_fits(params, committed)
    except LoopError as error:
        print(f"model: no comparison with the committed fit: {error}", file=sys.stderr)
        compared, status = None, 1
    if options.write:
        target = Path(options.write)
        if not target.is_absolute():
            target = ROOT / target
        if target.is_dir():
            target = target / f"{corner.name}.json"
        params.to_json(target)

    print(f"Figures below are from the loop model fitted at corner {corner.name} to block benches on the "
          f"schematics; jitter is an estimate from simulated sensitivities and device noise.")
    print(f"icp_ua = {params.icp * 1e6:.2f}")
    print(f"up_down_mismatch_pct = {100 * params.up_down_mismatch:.2f}")
    print(f"leakage_na = {params.leakage * 1e9:.3f}")
    print(f"pfd_reset_ps = {params.pfd_reset * 1e12:.1f}")
    print(f"dead_zone_ps = {params.dead_zone * 1e12:.1f}")
    print(f"far_width_ps = {params.far_width * 1e12:.1f}")
    print(f"divider_delay_ps = {params.divider_delay * 1e12:.1f}")
    print(f"r1_kohm = {params.r1 / 1e3:.3f}")
    print(f"c1_pf = {params.c1 * 1e12:.3f}")
    print(f"c2_pf = {params.c2 * 1e12:.3f}")
    print(f"r3_kohm = {params.r3 / 1e3:.3f}")
    print(f"c3_pf = {params.c3 * 1e12:.3f}")
    load = params.notes["vctrl_load"]
    print(f"c3_filter_pf = {params.notes['filter_alone']['c3'] * 1e12:.3f}")
    print(f"vctrl_load_ff = {(load['varactor'] + load['vcmon']) * 1e15:.1f}")
    print(f"  (vctrl_load_ff: oscillator {load['varactor'] * 1e15:.1f} fF and vcmon {load['vcmon'] * 1e15:.1f} fF "
          f"at {load['vctrl']:.3f} V, the largest over the window)")
    print(f"filter_fit_rms_log = {params.notes['filter_fit']['fit_rms_log']:.4f}")
    print(f"bias_start_us = {params.bias_start * 1e6:.3f}")

    found = params.notes["detector"]
    print(f"detector_offset_deg = {found['offset_deg']:.3f}")
    print(f"detector_located_offset_deg = {found['located_offset_deg']:.3f}")
    print(f"detector_gain_ua = {found['gain'] * 1e6:.1f}")
    print(f"detector_gain_ratio = {found['gain'] / params.icp:.3f}")
    for span, slope in found["slopes"].items():
        print(f"detector_slope_{span:.0f}deg_ratio = {slope / params.icp:.3f}")
    print(f"  (detector_slope: least-squares slope of Q(phi) over each span either side of the offset, over Icp; "
          f"beyond the curve it goes on at {curve_extension(params)})")
    print(f"detector_vctrl_swing_mv = {found['vctrl_swing'] * 1e3:.1f}")
    curve = params.detector_curve()
    offset = curve.offset()
    for degrees in CURVE_DEG:
        ratios = [float(curve.charge(offset + sign * degrees)) / (params.icp * float(curve.seconds(sign * degrees)))
                  for sign in (1, -1)]
        print(f"  Q(phi) at {degrees:4.1f} degrees from the offset: {ratios[0]:.3f} (feedback late) and "
              f"{ratios[1]:.3f} (early) of Icp times the error")

    for ratio in RATIOS:
        result = swept[ratio]
        gains = [row["kvco"] for row in result["rows"]]
        print(f"Bands that hold {ratio * F_REF / 1e9:.2f} GHz over the whole window: "
              f"{', '.join(str(band) for band in result['bands'])}")
        print(f"kvco_n{ratio}_min_mhz_per_v = {min(gains) / 1e6:.0f}")
        print(f"kvco_n{ratio}_max_mhz_per_v = {max(gains) / 1e6:.0f}")
        bandwidths = [row["bandwidth"] for row in result["rows"]]
        print(f"bw_n{ratio}_low_mhz = {min(bandwidths) / 1e6:.3f}")
        print(f"bw_n{ratio}_high_mhz = {max(bandwidths) / 1e6:.3f}")
        print(f"bw_n{ratio}_mhz = {result['farthest_from_5mhz'] / 1e6:.3f}")
        print(f"pm_n{ratio}_deg = {result['least_margin']:.2f}")
        for span, entry in result["spans"].items():
            span_rows = [row for row in result["rows"] if row["span"] == span]
            print(f"  (slope over {span:.0f} degrees, {entry['gain'] / params.icp:.3f} Icp at the curve's vctrl: "
                  f"bandwidth {min(row['bandwidth'] for row in span_rows) / 1e6:.3f} to "
                  f"{max(row['bandwidth'] for row in span_rows) / 1e6:.3f} MHz, farthest from 5 MHz "
                  f"{entry['farthest_from_5mhz'] / 1e6:.3f}, least margin {entry['least_margin']:.2f} deg)")
    print(f"spice_seconds = {seconds:.0f}")

    if compared:
        print(f"fit_band_error_mhz = {compared['band'][0] / 1e6:.2f}")
        print(f"  (fit_band_error_mhz: {compared['band'][1]}, against model/fitted/{corner.name}.json)")
        print(f"fit_gain_error_pct = {100 * compared['gain'][0]:.2f}")
        print(f"  (fit_gain_error_pct: {compared['gain'][1]})")
        print(f"fit_pump_error_pct = {100 * compared['pump'][0]:.2f}")
        print(f"  (fit_pump_error_pct: {compared['pump'][1]})")
        print(f"fit_pfd_reset_error_pct = {100 * compared['reset'][0]:.2f}")
        print(f"fit_trim_mismatches = {compared['trim_mismatches']}")
        if compared["trim_bands"]:
            print(f"  (fit_trim_mismatches: bands {', '.join(str(band) for band in compared['trim_bands'])})")

    # The lock time runs in Icarus beside the jitter estimate's ngspice runs.
    with ThreadPoolExecutor(max_workers=1) as pool:
        lock_job = pool.submit(lock_time, params, folder)
        try:
            from model.noise import NoiseError, jitter
            estimate = jitter(corner, folder, params, jitter_runs.result())
            print(f"jitter_ps = {estimate['jitter_ps']:.4f}")
            for name, value in estimate["by_source"].items():
                print(f"jitter_{name}_fs = {value:.1f}")
            if "bias" not in estimate["by_source"]:
                raise NoiseError("the estimate has no line for the bias")
        except ImportError as error:
            print(f"model: no jitter estimate, model.noise cannot be imported ({error})", file=sys.stderr)
            status = 1
        except Exception as error:  # noqa: BLE001 - any failure of the estimate must fail the figure
            print(f"model: the jitter estimate failed: {error!r}", file=sys.stderr)
            status = 1

        # A loop that never locks within the logic's record is an outcome, not a failed run. The figure
        # is then left out, so that its row fails and the other figures of the bench still count.
        try:
            value, reason = lock_job.result()
            if value is None:
                print(f"lock time: the logic did not lock within its record ({reason})")
            else:
                print(f"lock_time_us = {value:.3f}")
        except (BenchError, OSError, ValueError) as error:
            print(f"model: {error}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
