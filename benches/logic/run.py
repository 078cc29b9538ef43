import argparse
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path
from xml.etree import ElementTree

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path[:0] = [str(HERE), str(ROOT)]

CORNERS = ("tt", "ss_hot", "ff_cold")
SOURCES = [ROOT / "rtl" / name for name in ("lo_sync.sv", "lo_counter.sv", "lo_spi.sv", "lo_ctrl.sv")]
CASES = ["lock_n31", "lock_n30", "target_on_band_boundary", "band_one_count_above", "failed_acquisition",
         "no_band_holds_target", "dead_oscillator", "vctrl_drift", "reference_gap_in_lock",
         "reference_gap_in_count_window", "phase_hits_in_lock", "stopped_feedback", "cooling_after_trim",
         "trim_tracking", "ratio_written_in_lock", "spi_registers", "spi_bad_input"]


class BenchError(RuntimeError):
    pass


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# RESET TEST

def reset_test(folder):
    image = folder / "reset_test.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(HERE / "reset_test.sv"), *map(str, SOURCES)],
                              capture_output=True, text=True)
    if compiled.returncode:
        raise BenchError(f"the reset test does not compile:\n{compiled.stderr}")
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    found = re.findall(r"^reset_unknown_outputs = (\d+)$", ran.stdout, re.MULTILINE)
    if ran.returncode or len(found) != 1:
        raise BenchError(f"the reset test gave no count of unknown outputs:\n{ran.stdout}{ran.stderr}")
    for line in ran.stdout.splitlines():
        if line.startswith("unknown:"):
            print(f"reset test: {line}")
    return int(found[0])


# CLOSED-LOOP CASES

def build(folder):
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    runner.build(sources=SOURCES, hdl_toplevel="lo_ctrl", build_dir=folder / "sim", timescale=("1ns", "1ps"),
                 always=True, log_file=folder / "build.log")
    return runner


def run_cases(runner, folder, name, params, cases, extra=None):
    """Runs cases on one parameter file and returns {case: failure message or None}."""
    work = folder / name
    work.mkdir(parents=True, exist_ok=True)
    results = work / "results.xml"
    results.unlink(missing_ok=True)
    environment = {"LOGIC_PARAMS": str(Path(params).resolve()), **(extra or {})}
    runner.test(test_module="cases", hdl_toplevel="lo_ctrl", build_dir=folder / "sim", test_dir=work,
                results_xml=str(results), extra_env=environment, testcase=cases, log_file=work / "cases.log")
    if not results.is_file():
        raise BenchError(f"{name}: the simulation ended without results, see {work / 'cases.log'}")
    outcome = {}
    for case in ElementTree.parse(results).getroot().iter("testcase"):
        failure = case.find("failure")
        if failure is None:
            failure = case.find("error")
        outcome[case.get("name")] = None if failure is None else (failure.get("message") or "failed")
    missing = [case for case in cases if case not in outcome]
    if missing:
        raise BenchError(f"{name}: no result for {', '.join(missing)}, see {work / 'cases.log'}")
    return outcome


def fitted_files():
    files = {corner: ROOT / "model" / "fitted" / f"{corner}.json" for corner in CORNERS}
    missing = [str(path.relative_to(ROOT)) for path in files.values() if not path.is_file()]
    if missing:
        raise BenchError(f"no fitted loop parameters in {', '.join(missing)}; the cases cannot run")
    return files


def fit_cases(runner, folder, name, path):
    """Every case on one parameter file, in a process of its own; returns the outcome and its CPU seconds."""
    before = children_cpu()
    outcome = run_cases(runner, folder, name, path, CASES)
    return outcome, children_cpu() - before


def whole_bench(folder, params_files):
    unknown = reset_test(folder)
    print(f"reset_unknown_outputs = {unknown}")
    files = params_files or fitted_files()
    runner = build(folder)

    # The fits share the build and nothing else, so each runs in a process of its own.
    with ProcessPoolExecutor(max_workers=len(files)) as pool:
        jobs = {name: pool.submit(fit_cases, runner, folder, name, path) for name, path in files.items()}
        results = {name: job.result() for name, job in jobs.items()}

    failures = 0
    for name, (outcome, seconds) in results.items():
        for case in CASES:
            if outcome[case] is None:
                print(f"logic case {case} at {name}: passed")
            else:
                failures += 1
                print(f"logic case {case} at {name}: FAILED: {outcome[case]}")
        print(f"logic cases at {name} took {seconds:.0f} CPU seconds")
    print(f"failures = {failures}")


def lock_time_only(folder, params):
    if not Path(params).is_file():
        raise BenchError(f"no loop parameters at {params}")
    out = folder / "lock_time.txt"
    out.unlink(missing_ok=True)
    runner = build(folder)
    outcome = run_cases(runner, folder, "lock_time", params, ["measure_lock_time"],
                        {"LOGIC_LOCK_TIME_OUT": str(out)})
    if outcome["measure_lock_time"] is not None or not out.is_file():
        raise BenchError(f"no lock time measured: {outcome['measure_lock_time']}")
    print(f"lock_time_us = {float(out.read_text()):.4g}")


def main():
    parser = argparse.ArgumentParser(description="lo_ctrl closed around the loop model, and its reset test")
    parser.add_argument("--lock-time", metavar="PARAMS.json",
                        help="print only the lock time from reset on these parameters")
    parser.add_argument("--params", metavar="PARAMS.json", nargs="+",
                        help="run every case on these parameter files in place of the three fitted corners")
    arguments = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic" / "run")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        if arguments.lock_time:
            lock_time_only(folder, arguments.lock_time)
        else:
            files = {Path(path).stem: Path(path) for path in arguments.params} if arguments.params else None
            for path in (files or {}).values():
                if not path.is_file():
                    raise BenchError(f"no loop parameters at {path}")
            whole_bench(folder, files)
    except (BenchError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
