import argparse
import json
import re
import subprocess
import sys
from pathlib import Path
from xml.etree import ElementTree

ROOT = Path(__file__).resolve().parents[1]
WORK = ROOT / "build" / "flow"
STEP = Path("ihp-sg13g2") / "lo_ctrl" / "base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


class ReportError(RuntimeError):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from error


# SLACK

def corner_slacks(text):
    """Worst slack of every corner and check from the finish step's corner report, in ns."""
    slacks, section = {}, None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        header = re.fullmatch(r"corner (\S+) (setup|hold)", line)
        if header:
            section = header.groups()
            if section in slacks:
                raise ReportError(f"corner report line {number}: {line!r} appears twice")
            slacks[section] = []
            continue
        if not line or re.fullmatch(r"-+", line) or re.fullmatch(r"Group\s+Slack", line):
            continue
        group = re.fullmatch(r"(\S.*?)\s+(" + NUMBER + r")", line)
        if not group or section is None:
            raise ReportError(f"corner report line {number} is not understood: {line!r}")
        slacks[section].append(float(group.group(2)))
    worst = {}
    for corner in CORNERS:
        for check in CHECKS:
            values = slacks.get((corner, check))
            if not values:
                raise ReportError(f"the corner report gives no {check} slack at the {corner} corner")
            worst[corner, check] = min(values)
    return worst


def worst_slack(slacks, check):
    """The worse corner's slack and the corner's name."""
    corner = min(CORNERS, key=lambda name: slacks[name, check])
    return slacks[corner, check], corner


# DRC

def metric(path, key):
    try:
        metrics = json.loads(read(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path} is not JSON: {error}") from error
    if key not in metrics:
        raise ReportError(f"{path} has no {key}")
    return metrics[key]


def routing_violations(path):
    value = metric(path, "detailedroute__route__drc_errors")
    if not isinstance(value, int) or value < 0:
        raise ReportError(f"{path} gives {value!r} routing violations")
    return value


def klayout_violations(path):
    """Markers in KLayout's report database of the final GDS."""
    try:
        database = ElementTree.fromstring(read(path))
    except ElementTree.ParseError as error:
        raise ReportError(f"{path} is not a KLayout report database: {error}") from error
    items = database.find("items")
    if database.tag != "report-database" or items is None:
        raise ReportError(f"{path} holds no item list")
    return len(items.findall("item"))


# LVS
# KLayout's LVS database pairs every circuit, pin, net, device and instance in its cross-reference,
# each with a status: 1 or match, 0 or nomatch, X or mismatch, W or warning, S or skipped.

PAIR = re.compile(r"^\s*([XNPD])\((\(\)|'[^']*'|\S+)\s+(\(\)|'[^']*'|\S+)\s+(\w+)")
STATUS = {"1": True, "match": True, "W": True, "warning": True,
          "0": False, "nomatch": False, "X": False, "mismatch": False, "S": False, "skipped": False}


def lvs_errors(text):
    """Unmatched, mismatched and skipped objects in the cross-reference of a KLayout LVS database."""
    lines = text.splitlines()
    if not lines or not lines[0].startswith("#%lvsdb-klayout"):
        raise ReportError("the LVS database has no KLayout header")
    if "Z(" not in (line.strip() for line in lines):
        raise ReportError("the LVS database has no cross-reference, so the comparison did not run")
    start = next(index for index, line in enumerate(lines) if line.strip() == "Z(")
    errors, pairs = 0, 0
    for number, line in enumerate(lines[start + 1:], start + 2):
        if not re.match(r"^\s*[XNPD]\(", line):
            continue
        pair = PAIR.match(line)
        if not pair or pair.group(4) not in STATUS:
            raise ReportError(f"LVS database line {number} is not understood: {line.strip()!r}")
        pairs += 1
        errors += not STATUS[pair.group(4)]
    if not pairs:
        raise ReportError("the LVS cross-reference pairs nothing")
    return errors


# FLOW

def run_flow():
    result = subprocess.run(["sh", str(ROOT / "flow" / "flow.sh")], cwd=ROOT, capture_output=True, text=True)
    if result.returncode:
        tail = (result.stdout + result.stderr)[-3000:]
        raise ReportError(f"flow/flow.sh failed (exit {result.returncode}):\n{tail}")


def report(work):
    logs = work / "logs" / STEP
    reports = work / "reports" / STEP
    slacks = corner_slacks(read(reports / "6_corner_slack.rpt"))
    routing = routing_violations(logs / "5_2_route.json")
    klayout = klayout_violations(reports / "6_drc.lyrdb")
    errors = lvs_errors(read(work / "lvs" / "run" / "6_final.lvsdb"))

    area = metric(logs / "6_report.json", "finish__design__instance__area")
    cells = metric(logs / "6_report.json", "finish__design__instance__count__stdcell")
    for corner in CORNERS:
        print(f"slack at {corner}: setup {slacks[corner, 'setup']:.4f} ns, hold {slacks[corner, 'hold']:.4f} ns")
    print(f"routing violations {routing}, KLayout DRC markers {klayout}")
    print(f"cell area {area} um2 in {cells} cells")

    setup, _ = worst_slack(slacks, "setup")
    hold, _ = worst_slack(slacks, "hold")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"drc_violations = {routing + klayout}")
    print(f"lvs_errors = {errors}")


def main():
    parser = argparse.ArgumentParser(description="lo_ctrl through the stock flow, with its slack, DRC and LVS")
    parser.add_argument("--read-only", action="store_true", help="read the reports under build/flow without running")
    arguments = parser.parse_args()
    try:
        if not arguments.read_only:
            run_flow()
        report(WORK)
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
