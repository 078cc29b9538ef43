#!/usr/bin/env python3
"""The whole transistor loop at one corner, recorded with its commit, wall time and time per point."""

import argparse
import os
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.loop.netlist import F_REF  # noqa: E402
from benches.loop.runs import HELD_CYCLES, WARM_UP  # noqa: E402
from sim.bench_cells import CellsError, bench_cells  # noqa: E402

# The make target's length: settled lock from the 10 degree start, the step at 0.8 us and the 250
# reference cycles of the record after it.
SETTLED_LENGTH = 1.6e-6
SETTLED_STEP_AT = 0.8e-6


class RecordError(RuntimeError):
    pass


def figures(text):
    """The "name = value" lines of a bench's output, the last value of each name."""
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name and " " not in name.strip() and not line.startswith(" "):
            found[name.strip()] = value.strip()
    return found


def time_per_point(found, prefix="full"):
    """Seconds of ngspice time per written time point of the run."""
    try:
        minutes = float(found[f"{prefix}_run_minutes"])
        points = int(found[f"{prefix}_points"])
    except KeyError as exc:
        raise RecordError(f"the output holds no {exc.args[0]}") from exc
    except ValueError as exc:
        raise RecordError(f"unreadable run time or point count: {exc}") from exc
    if points <= 0 or minutes <= 0:
        raise RecordError(f"{points} points in {minutes} minutes gives no time per point")
    return 60 * minutes / points


def simulated(length):
    """The transient's span for a given run length: warm-up, held cycles and the run."""
    return WARM_UP + (HELD_CYCLES + 3) / F_REF + length + 1e-9


def extrapolated_seconds(run_seconds, length, target=SETTLED_LENGTH):
    """ngspice time of a run of target length, from a run of length at the same rate a simulated second."""
    if not run_seconds > 0 or not length > 0:
        raise RecordError(f"a run of {run_seconds} s over {length} s gives no rate")
    return run_seconds * simulated(target) / simulated(length)


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True)
        changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                 capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as exc:
        raise RecordError(f"git gives no commit: {exc}") from exc
    return head.stdout.strip(), bool(changes.stdout.strip())


def clock():
    return time.strftime("%Y-%m-%d %H:%M:%S UTC", time.gmtime())


def write_record(path, head, lines, output):
    text = ["# benches/loop_full.py (make loop-full) writes this record", *head, *lines, "",
            "# OUTPUT OF benches/loop.py", output.rstrip(), ""]
    staged = path.with_suffix(".part")
    staged.write_text("\n".join(text))
    os.replace(staged, path)


def summary(found, status, wall, args):
    """The record's figures after the run, or the reason it has none."""
    lines = [f"status = {status}", f"wall_minutes = {wall / 60:.2f}"]
    for name in ("locked", "full_locked_at_end", "full_locked_before_step", "full_locked_after_step",
                 "full_static_error_deg", "full_drift_deg", "full_spread_deg", "full_cycles_per_reference",
                 "settle_error_pct", "fit_run_minutes", "full_run_minutes", "full_points"):
        if name in found:
            lines.append(f"{name} = {found[name]}")
    try:
        per_point = time_per_point(found)
    except RecordError as exc:
        lines.append(f"# no time per point: {exc}")
        return lines
    lines.append(f"ms_per_point = {per_point * 1e3:.2f}")
    run_seconds = 60 * float(found["full_run_minutes"])
    if args.length < SETTLED_LENGTH:
        estimate = extrapolated_seconds(run_seconds, args.length)
        lines += [f"settled_lock_hours_extrapolated = {estimate / 3600:.2f}",
                  f"# The run ended at its length of {args.length * 1e6:.3g} us, short of the make target's "
                  f"{SETTLED_LENGTH * 1e6:.3g} us (settled lock, the step at {SETTLED_STEP_AT * 1e6:.3g} us and "
                  f"the record after it). That run would take about {estimate / 3600:.2f} hours of ngspice time "
                  "at this run's rate a simulated second."]
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--length", type=float, default=SETTLED_LENGTH, help="run length in seconds after the start")
    parser.add_argument("--step-at", type=float, default=SETTLED_STEP_AT, help="step time after the start, 0 for none")
    parser.add_argument("--out", type=Path, required=True, help="record file")
    parser.add_argument("--folder", type=Path, required=True, help="run folder, one a corner")
    args = parser.parse_args()

    began = time.monotonic()
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.folder.mkdir(parents=True, exist_ok=True)
    command = [sys.executable, str(ROOT / "benches" / "loop.py"), "--corner", args.corner, "--form", "full",
               "--length", f"{args.length:.6g}", "--step-at", f"{args.step_at:.6g}", "--jobs", "1"]
    try:
        head_commit, changed = commit()
    except RecordError as exc:
        head_commit, changed = f"unknown ({exc})", False
    head = [f"commit = {head_commit}" + (" with local changes" if changed else ""),
            f"corner = {args.corner}",
            f"length_us = {args.length * 1e6:.4g}",
            f"step_at_us = {args.step_at * 1e6:.4g}" + (" (no step)" if args.step_at == 0 else ""),
            f"started = {clock()}",
            "# cells: quad_div2 from its merged extraction, the other blocks from their schematics",
            "# command: " + " ".join(command[1:])]

    try:
        cells = args.folder / "cells.spice"
        cells.write_text(bench_cells("loop"))
    except (CellsError, OSError) as exc:
        write_record(args.out, head, ["status = failed", f"error = no cells file: {exc}"], "")
        print(f"loop_full: no cells file: {exc}", file=sys.stderr)
        return 1

    write_record(args.out, head, ["status = running"], "")
    environment = dict(os.environ, SIGNOFF_NETLIST=str(cells), SIGNOFF_DIR=str(args.folder), MODEL_PARALLEL_RUNS="1")
    log = args.folder / "loop.txt"
    with open(log, "w") as sink:
        bench = subprocess.Popen(command, cwd=ROOT, env=environment, stdout=sink, stderr=subprocess.STDOUT,
                                 start_new_session=True)

        # A stopped run still leaves its record
        stopped = []

        def stop(number, _frame):
            stopped.append(signal.Signals(number).name)
            os.killpg(bench.pid, signal.SIGTERM)

        for number in (signal.SIGTERM, signal.SIGINT, signal.SIGHUP):
            signal.signal(number, stop)
        code = bench.wait()

    wall = time.monotonic() - began
    output = log.read_text()
    if stopped:
        status = f"stopped by {stopped[0]}"
    elif code:
        status = f"failed, exit {code}"
    else:
        status = "finished"
    lines = [f"ended = {clock()}"] + summary(figures(output), status, wall, args)
    errors = [line for line in output.splitlines() if line.startswith("loop:") or "Error" in line]
    lines += [f"error = {line}" for line in errors[-3:]] if code else []
    write_record(args.out, head, lines, output)
    sys.stdout.write(args.out.read_text())
    return 1 if code or stopped else 0


if __name__ == "__main__":
    sys.exit(main())
