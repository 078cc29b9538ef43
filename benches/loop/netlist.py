"""Decks of the loop bench: the top with chosen blocks as twins, bench circuit and controls."""

import re
from collections import Counter
from pathlib import Path

import numpy as np

from sim.ngspice import ROOT, SimulationError, cells, header, run

RATIO = 31
PROGRAM = (1, 1, 1, 1)
F_REF = 350e6
F_LOCK = RATIO * F_REF
STEPS_PER_CYCLE = 50
TANK_STEP = 1 / (STEPS_PER_CYCLE * F_LOCK)
REFERENCE_STEP = 1 / (STEPS_PER_CYCLE * F_REF)
TRIM = 16
PUMP_CODE = 1
WINDOW_EDGE = 0.3
REFERENCE_LAG = 25e-12    # source edge to the crossing at ref, 50 ps edge through 50 Ohm
REFERENCE_EDGE = 50e-12
REFERENCE_LOW = 0.5 / F_REF - REFERENCE_EDGE

TOP_BLOCKS = ("coil_pi", "vco", "peakdet", "quad_div2", "lo_buf", "presc_chain", "cml2cmos",
              "div4", "edgemon", "pfd", "cp", "lpf", "vcmon", "bias")

# The settling run keeps the loop path on transistors and puts one twin in place of these
OSCILLATOR_AND_DIVIDERS = ("coil_pi", "vco", "peakdet", "quad_div2", "lo_buf", "presc_chain")

DRIVEN_PORTS = ("ref", "band0", "band1", "band2", "trim0", "trim1", "trim2", "trim3", "trim4", "p0", "p1", "p2",
                "p3", "hold", "cp_en", "cp_code0", "cp_code1", "far_clr", "bias_en", "rst_n", "vdd", "vddl", "gnd")

SUPPLY_PORTS = ("vdd", "vddl", "gnd")

# Further guesses of the whole top's operating point, tried in turn after the seed alone. Each solves
# the same circuit by another path.
START_GUESSES = ("", ".nodeset v(xtop.xvco.tail)=0.3", ".option noopiter")
OPERATING_POINT_FAILED = re.compile(r"operating point could not be simulated|transient op failed|initial timepoint",
                                    re.I)


class BenchError(RuntimeError):
    pass


# TOP NETLIST

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def _nets(fields):
    return [field for field in fields[1:-1] if "=" not in field]


def top_view(name="lo_run", dropped=(), added=(), probe_pump=False):
    """lo_top.sp under a new subcircuit name, with the dropped blocks left out and the added lines
    in their place.

    A net that only the dropped blocks used gets the load of a bias input (ibias nets) or a
    leak to ground, so that it neither floats nor loads a voltage output. With probe_pump a
    zero-volt source between the pump output and the filter carries the pump current.
    """
    source = (ROOT / "blocks" / "lo_top.sp").read_text()
    out, kept, left_out = [], Counter(), set()
    for line in logical_lines(source):
        fields = line.split(";")[0].split()
        if fields and fields[0].lower() == ".subckt":
            fields[1] = name
            line = " ".join(fields)
        elif fields and fields[0].lower() == ".ends":
            for extra in added:
                kept.update(set(_nets(extra.split())))
            orphans = sorted(node for node in left_out - set(DRIVEN_PORTS) if kept[node] == 0)
            loads = [f"Rleft_{node} {node} gnd {'14k' if node.startswith('ibias') else '1g'}" for node in orphans]
            out += list(added) + loads
            if probe_pump:
                out.append("Vpump_probe cpout_pump cpout 0")
        elif fields and fields[0][0] in "xX":
            block = fields[-1]
            if block not in TOP_BLOCKS:
                raise BenchError(f"lo_top.sp instance {fields[0]} uses unknown block {block}")
            if block in dropped:
                left_out.update(_nets(fields))
                continue
            kept.update(set(_nets(fields)))
            if probe_pump and block == "cp":
                line = " ".join("cpout_pump" if field == "cpout" else field for field in fields)
        out.append(line)
    return "\n".join(out) + "\n"


def deck(title, corner, transistors, top, body, control):
    cell_names = ["presc23" if block == "presc_chain" else block for block in transistors]
    chain = f'.include "{ROOT}/blocks/presc_chain.sp"' if "presc_chain" in transistors else ""
    behavioural = "\n".join(f'.include "{path}"' for path in sorted((ROOT / "behav").glob("*.sp")))
    return f"""{title}
{header(corner)}
{cells(cell_names)}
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


def run_top(text, folder, name, stops=False, outputs=(), guesses=START_GUESSES):
    """Run a deck of the whole top, and when its operating point fails, again from the next
    starting guess. The failed logs are kept beside the run's own."""
    attempts = []
    for guess in guesses:
        try:
            return run(text.replace("\n.control\n", f"\n{guess}\n.control\n", 1), folder, name, outputs=outputs,
                       stops=stops)
        except SimulationError:
            log = Path(folder) / f"{name}.log"
            if not (log.exists() and OPERATING_POINT_FAILED.search(log.read_text())):
                raise
            attempts.append(guess or "no guess")
            log.rename(Path(folder) / f"{name}.failed{len(attempts)}.log")
    raise BenchError(f"{name}: the operating point failed from every starting guess ({'; '.join(attempts)})")


# BENCH CIRCUIT

def codes(band, pump=True):
    bits = {f"band{i}": (band >> i) & 1 for i in range(3)}
    bits.update({f"trim{i}": (TRIM >> i) & 1 for i in range(5)})
    bits.update({f"p{i}": PROGRAM[3 - i] for i in range(4)})
    bits.update(hold=0, cp_en=int(pump), cp_code0=PUMP_CODE & 1, cp_code1=PUMP_CODE >> 1, far_clr=0,
                bias_en=1, rst_n=1)
    return bits


def bench_circuit(corner, band, pump=True, reference=None, kick=True, excluded=(), reset_at=None):
    """Supplies, preset codes through source resistors, the reference and the top instance.

    Without a reference source the reference is held high. The codes in excluded are left for the
    caller to drive. With reset_at, rst_n rises then.
    """
    if reference is None:
        reference = f"Vref ref_drive 0 {corner.vddl}"
    lines = ["* SUPPLIES", "Vdd vdd 0 {vdd}", "Vddl vddl 0 {vddl}", "", "* PRESET CODES"]
    for name, value in codes(band, pump).items():
        if name in excluded:
            continue
        if name == "rst_n" and reset_at is not None:
            lines.append(f"V{name} {name}_drive 0 pwl(0 0 {reset_at:.4g} 0 {reset_at + 50e-12:.4g} {corner.vddl})")
        else:
            lines.append(f"V{name} {name}_drive 0 {corner.vddl * value}")
        lines.append(f"R{name} {name}_drive {name} 1k")
    lines += ["", "* REFERENCE",
              "* The reference is high at DC, because with it low the PFD and both dividers sit on one side",
              "* and the whole top finds no operating point.",
              reference, "Rref ref_drive ref 50",
              "",
              "* TOP",
              "Xtop ref lo_ip lo_in lo_qp lo_qn clk fb4 amp_hi far vc_lo vc_hi ref_ok fb_ok",
              "+ band0 band1 band2 trim0 trim1 trim2 trim3 trim4 p0 p1 p2 p3 hold cp_en cp_code0 cp_code1 far_clr",
              "+ bias_en rst_n vdd vddl 0 lo_run",
              "",
              "* MIXER INPUTS",
              "Cmixip lo_ip 0 100f", "Cmixin lo_in 0 100f", "Cmixqp lo_qp 0 100f", "Cmixqn lo_qn 0 100f",
              "Rmixip lo_ip 0 1g", "Rmixin lo_in 0 1g", "Rmixqp lo_qp 0 1g", "Rmixqn lo_qn 0 1g"]
    if kick:
        lines += ["",
                  "* TANK START",
                  "* A 20 fC kick starts the tank, because the coil shorts it at DC and an .ic across it",
                  "* breaks the operating point.",
                  "Ikick xtop.tp xtop.tn pulse(0 1m 100p 10p 10p 20p 1)"]
    return "\n".join(lines)


def start_hold(vctrl):
    """Hold of the filter input at the starting voltage, opened by the control block.

    1 Ohm keeps the drop near 0.1 mV while the PFD's dn is set in the warm-up and the pump sinks
    its current through the hold, and near 0.4 mV against the filter's own hold switch to vmid.
    """
    return "\n".join(["",
                      "* START HOLD",
                      f"Vstart start_drive 0 dc {vctrl:.5f}",
                      "Rstart start_drive xtop.cpout 1"])


# CONTROLS

def reference_alter(corner, rise):
    """Control lines that move the high-at-DC reference so that its rising edges start at the vector
    rise. The pulse begins with the falling edge one low time earlier."""
    return "\n".join([f"let fall = {rise} - {REFERENCE_LOW + REFERENCE_EDGE}",
                      f"alter @vref[pulse] = [ {corner.vddl} 0 $&fall {REFERENCE_EDGE} {REFERENCE_EDGE} "
                      f"{REFERENCE_LOW} {1 / F_REF} ]"])


def realigned_control(corner, warm, length, phase_deg, saves, data, tmax, held_cycles=4, step_at=None,
                      step_deg=0.0):
    """Warm up with the reference quiet and the filter held, start the reference phase_deg ahead of
    the feedback, and keep the hold for held_cycles so that the pump's replica loop recovers from
    the warm-up. A quarter period before the reference edge that starts the run, align the
    reference again to the last feedback edge and open the hold.

    The feedback phase comes from the run itself, because the prescaler free-runs until the tank
    has started and cml2cmos's input coupling moves the feedback edge by some 100 ps in the first
    15 ns. The warm-up must hold a whole feedback period after the chain has settled. With step_at
    the reference steps by step_deg that long after the start.
    """
    vddl = corner.vddl
    period = 1 / F_REF
    lead = phase_deg / 360 * period + REFERENCE_LAG
    lines = [f"save {' '.join(saves)}",
             f"stop when time = {warm}",
             f"tran {tmax} {warm + (held_cycles + 3) * period + length + 1e-9} 0 {tmax}",
             "let feedback = -1",
             f"meas tran feedback when v(xtop.fb)={vddl / 2} rise=last",
             "if feedback < 0",
             "  echo \"loop error: no feedback edge in the warm-up\"",
             "  quit 1",
             "end",
             # The first falling edge must come after this point, so the aligned edge is at least 0.7
             # of a period ahead.
             f"let next = ceil(({warm} - feedback + {lead})/{period} + 0.7)",
             f"let aligned = feedback + next*{period} - {lead}",
             reference_alter(corner, "aligned"),
             f"let release = aligned + {(held_cycles - 0.25) * period}",
             "stop when time = $&release",
             "resume",
             "let feedback = -1",
             f"meas tran feedback when v(xtop.fb)={vddl / 2} rise=last",
             f"let start = feedback + {period - lead}",
             f"if (start < release + {0.1 * period}) | (start > release + {0.6 * period})",
             "  echo \"loop error: the feedback moved by more than a quarter period in the held cycles\"",
             "  quit 1",
             "end",
             f"let aligned = start - {held_cycles * period}",
             reference_alter(corner, "aligned"),
             "alter rstart = 1e12",
             "echo \"start = $&start\"",
             f"let finish = start + {length}"]
    if step_at is not None:
        # The step is made in the low half of a reference cycle, so the shifted pulse neither
        # loses nor repeats an edge.
        lines += [f"let stepped = start + {(np.floor(step_at * F_REF) + 0.75) * period}",
                  "stop when time = $&stepped",
                  "resume",
                  f"let moved = aligned - {step_deg / 360 * period}",
                  reference_alter(corner, "moved"),
                  "echo \"step = $&stepped\""]
    lines += ["stop when time = $&finish",
              "resume",
              "echo \"finish = $&finish\"",
              f"wrdata {data} {' '.join(saves)}"]
    return "\n".join(lines) + "\n"


def logic_control(corner, align, length, phase_deg, saves, data, tmax, step_at, step_deg):
    """With the reference running and lo_ctrl holding the loop open, move the reference phase_deg
    ahead of the feedback at align, open the start hold when lo_ctrl enables the pump, and step the
    reference by step_deg at step_at after that."""
    vddl = corner.vddl
    period = 1 / F_REF
    lead = phase_deg / 360 * period + REFERENCE_LAG
    return "\n".join([
        "* XSPICE would set trtol to 1 for the whole deck because of lo_ctrl's bridges.",
        "set xtrtol=7",
        f"save {' '.join(saves)}",
        f"stop when time = {align}",
        f"tran {tmax} {align + length + 1e-6} 0 {tmax}",
        "let feedback = -1",
        f"meas tran feedback when v(xtop.fb)={vddl / 2} rise=last",
        "if feedback < 0",
        "  echo \"loop error: no feedback edge before the alignment\"",
        "  quit 1",
        "end",
        f"let next = ceil(({align} - feedback + {lead})/{period} + 0.8)",
        f"let aligned = feedback + next*{period} - {lead}",
        reference_alter(corner, "aligned"),
        "echo \"aligned = $&aligned\"",
        f"stop when v(cp_en) > {vddl / 2}",
        "resume",
        "delete all",
        "alter rstart = 1e12",
        "let start = time[length(time) - 1]",
        "echo \"start = $&start\"",
        f"let stepped = aligned + (floor((start - aligned)/{period} + {step_at * F_REF}) + 1.75)*{period}",
        "stop when time = $&stepped",
        "resume",
        f"let moved = aligned - {step_deg / 360 * period}",
        reference_alter(corner, "moved"),
        "echo \"step = $&stepped\"",
        f"let finish = start + {length}",
        "stop when time = $&finish",
        "resume",
        "echo \"finish = $&finish\"",
        f"wrdata {data} {' '.join(saves)}"]) + "\n"


def reported(log, name):
    """A time that the control block echoed, or None."""
    for line in reversed(log.splitlines()):
        if line.startswith(f"{name} = "):
            return float(line.split("=")[1])
    return None


def increasing(wave):
    """Drop the repeated time points that ngspice writes at a resumed breakpoint."""
    keep = np.concatenate([[True], np.diff(wave["time"]) > 0])
    return {name: values[keep] for name, values in wave.items()}
