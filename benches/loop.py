#!/usr/bin/env python3
"""Closed loop at N = 31 from preset codes: oscillator fit, ten cycles on transistors, settling run
with the fitted twin and its comparison with the loop model."""

import argparse
import json
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.loop.balance import balance  # noqa: E402
from benches.loop.compare import loop_params, record_length  # noqa: E402
from benches.loop.logic import CLOCK_RATIO, lock_clocks  # noqa: E402
from benches.loop.fit import SEED, Tally, divider_run, fit_oscillator, seed_operating_point  # noqa: E402
from benches.loop.netlist import F_LOCK, F_REF, WINDOW_EDGE, BenchError  # noqa: E402
from benches.model import block_parameters  # noqa: E402
from benches.loop.report import (LAST_CYCLES, SETTLE_RECORD, emit, locked, report_agreement,  # noqa: E402
                                 report_divider, report_fit, report_settling, report_ten_cycles,
                                 report_unstepped)
from benches.loop.runs import full, settling, ten_cycles  # noqa: E402
from measure.wave import MeasureError  # noqa: E402
from sim.ngspice import SimulationError, corner_from_env, corner_named  # noqa: E402

CORNER_VARIABLES = ("SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_VDDL", "SIGNOFF_TEMP")


def bench_corner(named):
    """The corner from --corner, from signoff's variables, or by name when SIGNOFF_CORNER is the
    only one set. Anything else fails."""
    if named:
        return corner_named(named)
    if os.environ.get("SIGNOFF_CORNER") and not any(os.environ.get(name) for name in CORNER_VARIABLES):
        return corner_named(os.environ["SIGNOFF_CORNER"])
    return corner_from_env()


def fitted_bands(corner):
    """The band curves of the fitted loop model at the corner, as model/fitted/CORNER.json holds them."""
    path = ROOT / "model" / "fitted" / f"{corner.name}.json"
    try:
        return json.loads(path.read_text())["bands"]
    except (OSError, KeyError, ValueError) as exc:
        raise BenchError(f"no band curves from {path}: {exc}") from exc


def preset_band(corner):
    """The band whose curve in the fitted loop model passes nearest 10.85 GHz at the window's middle."""
    bands = fitted_bands(corner)
    try:
        return min((int(code) for code in bands),
                   key=lambda code: abs(np.interp(corner.vddl / 2, bands[str(code)]["vctrl"], bands[str(code)]["freq"])
                                        - F_LOCK))
    except (KeyError, ValueError) as exc:
        raise BenchError(f"no preset band from the fitted loop model at {corner.name}: {exc}") from exc


def preset_lock_voltage(corner, band):
    """Where band reaches 10.85 GHz in the fitted loop model, or None outside its fitted range; the
    oscillator fit places its first levels beside it."""
    try:
        curve = fitted_bands(corner)[str(band)]
        vctrl, freq = np.array(curve["vctrl"], dtype=float), np.array(curve["freq"], dtype=float)
    except (KeyError, ValueError) as exc:
        raise BenchError(f"no lock voltage of band {band} in the fitted loop model at {corner.name}: {exc}") from exc
    if vctrl.size < 2 or np.any(np.diff(freq) <= 0) or not freq[0] <= F_LOCK <= freq[-1]:
        return None
    return float(np.interp(F_LOCK, freq, vctrl))


def sized_run(corner, fit, elements, args):
    """Step time, record and run length of the settling run from the model's tail at the corner.
    The acquisition before the step gets as many cycles as the record after it."""
    params = loop_params(corner, fit, elements)
    record, tau, amplitude = record_length(params, fit["band"], fit["kvco"], fit["vlock"], args.step)
    step_at = args.step_at if args.step_at is not None else record / F_REF
    sized = step_at + (record + 4) / F_REF
    lock_length = (lock_clocks() + 4) * CLOCK_RATIO / F_REF
    length = args.length if args.length is not None else max(sized, lock_length)
    if not 0 < step_at < length:
        raise BenchError("the step must fall inside the settling run")
    if length - step_at < (record + 2) / F_REF:
        raise BenchError(f"the run leaves under {record + 2} reference cycles after the step")
    return dict(record=record, tau=tau, amplitude=amplitude, step_at=step_at, length=length)


def report_sizing(sizing):
    emit("model_tail_cycles", f"{sizing['tau']:.1f}", "time constant of the model's tail after the step")
    emit("settle_record_cycles", sizing["record"])
    emit("settling_step_at_us", f"{sizing['step_at'] * 1e6:.4f}")
    emit("settling_length_us", f"{sizing['length'] * 1e6:.4f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--form", choices=("split", "settling", "ten", "full"), default="split",
                        help="split: the settling run and ten transistor cycles, or either alone; "
                             "full: the whole transistor loop to settled lock and through the step")
    parser.add_argument("--corner", help="corner name from the limits, in place of the SIGNOFF_ variables")
    parser.add_argument("--band", type=int, help="preset band code, where the fit starts "
                                                  "(default: the fitted loop model's band nearest 10.85 GHz)")
    parser.add_argument("--phase", type=float, default=10.0, help="starting phase error in degrees")
    # The settling run's acquisition and its record after the step each take the cycles that the
    # model's tail asks for, and the run goes on at least until lo_ctrl's lock count has ended, four
    # clocks after it for the synchroniser and the bridges.
    parser.add_argument("--length", type=float,
                        help="run length in seconds after the start (default: the sized record, and at least "
                             "past lo_ctrl's lock count)")
    parser.add_argument("--step-at", type=float,
                        help="time of the reference step after the start (default: sized from the model's tail "
                             "in the settling run, 0.8 us in the full run); 0 leaves the full run without a step")
    parser.add_argument("--step", type=float, default=10.0, help="reference phase step in degrees")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2),
                        help="ngspice runs at a time (the ten cycles beside the divider and settling runs); with 1 "
                             "the block runs come before the fit, and MODEL_PARALLEL_RUNS=1 keeps them to one")
    parser.add_argument("--write-seed", action="store_true",
                        help="write the top's operating point at the corner and band as the stored seed, and stop")
    args = parser.parse_args()

    began = time.monotonic()
    try:
        lock_length = (lock_clocks() + 4) * CLOCK_RATIO / F_REF
        if args.form == "full":
            args.length = lock_length if args.length is None else args.length
            args.step_at = 0.8e-6 if args.step_at is None else args.step_at
        if args.band is not None and not 0 <= args.band <= 7:
            raise BenchError(f"band {args.band} is not a 3-bit code")
        unstepped = args.form == "full" and args.step_at == 0
        if unstepped and args.length < (LAST_CYCLES + 2) / F_REF:
            raise BenchError(f"the run leaves under {LAST_CYCLES + 2} reference cycles for its lock decision")
        if args.form == "full" and not unstepped:
            if not 0 < args.step_at < args.length:
                raise BenchError("the step must fall inside the run")
            if args.length - args.step_at < (SETTLE_RECORD + 2) / F_REF:
                raise BenchError(f"the run leaves under {SETTLE_RECORD + 2} reference cycles after the step")
        corner = bench_corner(args.corner)
        if args.band is None:
            args.band = preset_band(corner)
        folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "loop" / corner.name)
        folder.mkdir(parents=True, exist_ok=True)
        emit("corner", corner.name)
        if args.write_seed:
            level = WINDOW_EDGE + 0.05
            lines = seed_operating_point(corner, folder, args.band, level, Tally())
            SEED.write_text(f"* Operating point of the top at {corner.name}, band {args.band}, vctrl {level} V "
                            "(benches/loop.py --write-seed)\n" + lines + "\n")
            return 0

        # The filter, pump and detector runs need nothing from the fit, so they go beside it, and only
        # the settling run waits for them. The balance run needs the fit's lock voltage and goes beside
        # the loop runs. The ten cycles need nothing from the divider's timing until they are judged,
        # so they run beside the divider run and the settling run that its twin needs.
        tally = Tally()
        with ThreadPoolExecutor(max_workers=2) as side:
            blocks = side.submit(block_parameters, corner, folder / "blocks", tally)
            if args.jobs == 1:
                blocks.result()
            fit = fit_oscillator(corner, folder, args.band, lambda message: print(message, flush=True), args.jobs,
                                 tally, preset_lock_voltage(corner, args.band))
            balanced = None
            if args.form != "ten":
                balanced = side.submit(balance, corner, folder / "balance", fit["vlock"], tally)
                if args.jobs == 1:
                    balanced.result()

            def settle_path():
                fit["timing"] = divider_run(corner, folder, fit)
                if args.form in ("split", "settling"):
                    sizing = sized_run(corner, fit, blocks.result(), args)
                    result = settling(corner, folder, fit, blocks.result(), args.phase, sizing["length"],
                                      sizing["step_at"], args.step)
                    result.update(record=sizing["record"], sizing=sizing)
                    return result
                if args.form == "full":
                    return full(corner, folder, fit, args.phase, args.length, None if unstepped else args.step_at,
                                args.step)
                return None

            with ThreadPoolExecutor(max_workers=args.jobs) as pool:
                transistor = None
                if args.form in ("split", "ten"):
                    transistor = pool.submit(ten_cycles, corner, folder, fit, args.phase)
                stepped = pool.submit(settle_path)
                transistor = transistor.result() if transistor else None
                stepped = stepped.result()
            elements = blocks.result()
            if stepped:
                stepped.update(balance_deg=balanced.result()["balance_deg"], commanded_deg=args.phase)
        report_fit(fit, elements)
        report_divider(fit)
        if stepped and "sizing" in stepped:
            report_sizing(stepped["sizing"])

        results = []
        minutes = [fit["tally"].seconds / 60]
        if transistor:
            minutes.append(transistor["seconds"] / 60)
            results.append(report_ten_cycles(transistor, corner, fit, elements))
        prefix = "full" if args.form == "full" else "settling"
        if stepped:
            minutes.append(stepped["seconds"] / 60)
            if unstepped:
                results.append(report_unstepped(prefix, stepped))
            else:
                results.append(report_settling(prefix, stepped, folder))
        emit("bench_minutes", f"{sum(minutes):.2f}", "ngspice run time, summed")
        emit("bench_wall_minutes", f"{(time.monotonic() - began) / 60:.2f}", f"{args.jobs} run(s) at a time")
        if args.form in ("split", "full"):
            emit("locked", locked(results))
    except (BenchError, MeasureError, SimulationError) as exc:
        print(f"loop: {exc}", file=sys.stderr)
        return 1

    # The comparison comes last, so that a model that cannot settle leaves the lock figures standing.
    if stepped and not unstepped:
        try:
            report_agreement(prefix, stepped, corner, fit, elements, args.step)
        except MeasureError as exc:
            print(f"loop: no settle_error_pct, {exc}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
