#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.osc import WAVE_NAMES, sweep_worst, tracking_walk, trim_search  # noqa: E402
from measure.wave import MeasureError, read_wrdata  # noqa: E402

TRIM_BITS = 5
SETTLED_FROM = 1.2e-9


def read_record(path):
    """Parse the record that the tracking deck writes next to its waveforms."""
    if not path.exists():
        raise MeasureError(f"{path}: no record, the deck did not run")
    record = {"search": [], "runs": {}, "held": {}}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            if fields[0] == "setup" and len(fields) == 6:
                record["band"], record["steps"] = int(float(fields[1])), int(float(fields[2]))
                record["hot"], record["cold"], record["vddl"] = (float(value) for value in fields[3:6])
            elif fields[0] == "search" and len(fields) == 3:
                record["search"].append((int(float(fields[1])), float(fields[2])))
            elif fields[0] == "code" and len(fields) == 2:
                record["code"] = int(float(fields[1]))
            elif fields[0] == "track" and len(fields) == 5:
                step, temp, code, level = int(float(fields[1])), float(fields[2]), int(float(fields[3])), float(fields[4])
                record["runs"].setdefault(step, []).append((temp, code, level))
            elif fields[0] == "held" and len(fields) == 4:
                record["held"][int(float(fields[1]))] = (float(fields[2]), int(float(fields[3])))
            elif fields[0] == "points" and len(fields) == 2:
                record["points"] = int(float(fields[1]))
            elif line.startswith("Transient analysis time"):
                record["run_seconds"] = float(line.split("=")[1])
            elif fields[0] == "start" and len(fields) == 1:
                pass
            elif fields[0] == "done" and len(fields) == 1:
                record["done"] = True
            else:
                raise ValueError("unknown line")
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: cannot read {line!r} ({error})") from error
    for key in ("steps", "code", "points", "run_seconds", "done"):
        if key not in record:
            raise MeasureError(f"{path}: record has no {key}, the deck stopped early")
    if record["steps"] < 1 or not record["cold"] < record["hot"]:
        raise MeasureError(f"{path}: {record['steps']} steps from {record['hot']} to {record['cold']} C is no cooling")
    expected = list(range(record["steps"] + 1))
    if sorted(record["runs"]) != expected or sorted(record["held"]) != expected:
        raise MeasureError(f"{path}: steps {sorted(record['held'])} held, expected 0 to {record['steps']}")
    return record


def held_codes(record):
    """Repeat the search and every step's walk from the recorded amp_hi levels and check the deck."""
    levels = [level for _, level in record["search"]]
    if any(level <= -0.5 for level in levels):
        raise MeasureError("a measure of amp_hi failed in the search")
    code = trim_search([level / record["vddl"] for level in levels], TRIM_BITS)
    if code != record["code"]:
        raise MeasureError(f"the deck kept code {record['code']} at {record['hot']} C, the search gives {code}")
    codes = []
    for step in range(record["steps"] + 1):
        runs = record["runs"][step]
        temp = record["hot"] - (record["hot"] - record["cold"]) * step / record["steps"]
        if any(abs(run_temp - temp) > 1e-6 for run_temp, _, _ in runs):
            raise MeasureError(f"step {step} ran at {runs[0][0]} C, expected {temp} C")
        if [run_code for _, run_code, _ in runs] != list(range(code, code - len(runs), -1)):
            raise MeasureError(f"step {step} tried codes {[run_code for _, run_code, _ in runs]} from code {code}")
        if any(level <= -0.5 for _, _, level in runs):
            raise MeasureError(f"step {step}: a measure of amp_hi failed")
        code = tracking_walk(code, [level / record["vddl"] for _, _, level in runs])
        if record["held"][step][1] != code:
            raise MeasureError(f"step {step}: the deck held code {record['held'][step][1]}, the walk gives {code}")
        codes.append(code)
    return codes


def main(arguments):
    folder = Path(arguments[1] if len(arguments) > 1 else os.environ.get("SIGNOFF_DIR", ""))
    if not folder.is_dir():
        print(f"osc_tracking: no run folder {str(folder)!r} (give it or set SIGNOFF_DIR)", file=sys.stderr)
        return 2

    try:
        record = read_record(folder / "tracking_record.txt")
        codes = held_codes(record)
        peaks, amplitudes = [], []
        for step, code in enumerate(codes):
            names = [f"tracking_s{step}_low.dat", f"tracking_s{step}_t{code}_mid.dat", f"tracking_s{step}_high.dat"]
            peak, least = sweep_worst([read_wrdata(folder / name, WAVE_NAMES) for name in names], SETTLED_FROM)
            peaks.append(peak)
            amplitudes.append(least)
    except MeasureError as error:
        print(f"osc_tracking: {error}", file=sys.stderr)
        return 1

    print(f"bc_margin_mv = {-1000 * max(peaks):.1f}")
    print(f"amp_min_mv = {1000 * min(amplitudes):.1f}")
    print(f"trim_code_hot = {codes[0]}")
    print(f"trim_code_cold = {codes[-1]}")
    print(f"band = {record['band']}")
    print(f"tran_minutes = {record['run_seconds'] / 60:.2f}")
    for step, code in enumerate(codes):
        print(f"step{step}_temp_c = {record['held'][step][0]:.1f}")
        print(f"step{step}_trim_code = {code}")
        print(f"step{step}_bc_margin_mv = {-1000 * peaks[step]:.1f}")
        print(f"step{step}_amp_min_mv = {1000 * amplitudes[step]:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
