"""ngspice runs and the corner header that every bench and sizing script shares."""

import os
import re
import shutil
import subprocess
import tempfile
import threading
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
SPICEINIT = KIT / "libs.tech" / "ngspice" / ".spiceinit"
LIMITS = ROOT / "signoff" / "lo.limits.toml"

LIBS = {
    "tt": dict(mos="mos_tt", res="res_typ", cap="cap_typ", hbt="hbt_typ"),
    "ss": dict(mos="mos_ss", res="res_wcs", cap="cap_wcs", hbt="hbt_wcs"),
    "ff": dict(mos="mos_ff", res="res_bcs", cap="cap_bcs", hbt="hbt_bcs"),
}
PASSIVE_LIBS = {"typ": "typ", "wcs": "wcs", "bcs": "bcs"}


class SimulationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    vddl: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"


# CORNERS

def corners():
    """The specification's corners, read from the locked limits."""
    try:
        table = tomllib.loads(LIMITS.read_text())
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise SimulationError(f"cannot read the corners from {LIMITS}: {exc}") from exc
    found = {}
    for entry in table.get("corner", []):
        found[entry["name"]] = Corner(
            name=entry["name"], process=entry["process"], vdd=float(entry["vdd"]),
            vddl=float(entry["params"]["vddl"]), temp=float(entry["temp"]),
            res=entry.get("res", "typ"), cap=entry.get("cap", "typ"), hbt=entry.get("hbt", "typ"))
    if not found:
        raise SimulationError(f"{LIMITS} names no corner")
    return found


def corner_named(name):
    table = corners()
    if name not in table:
        raise SimulationError(f"unknown corner {name!r}, expected one of {sorted(table)}")
    return table[name]


def corner_from_env(environ=None):
    """The corner that signoff runs a command bench at. Every variable must be set."""
    environ = os.environ if environ is None else environ
    names = ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_VDDL", "SIGNOFF_TEMP")
    missing = [name for name in names if not environ.get(name)]
    if missing:
        raise SimulationError(f"missing corner variables: {', '.join(missing)}")
    try:
        vdd, vddl, temp = (float(environ[name]) for name in names[2:])
    except ValueError as exc:
        raise SimulationError(f"bad corner variable: {exc}") from exc
    process = environ["SIGNOFF_PROCESS"]
    if process not in LIBS:
        raise SimulationError(f"unknown process {process!r}, expected one of {sorted(LIBS)}")
    known = corners().get(environ["SIGNOFF_CORNER"])
    passives = dict(res=known.res, cap=known.cap, hbt=known.hbt) if known else {}
    return Corner(name=environ["SIGNOFF_CORNER"], process=process, vdd=vdd, vddl=vddl, temp=temp, **passives)


# HEADER

def kit_header(process="tt", temp=27, res=None, cap=None, hbt=None):
    """Model libraries and temperature of the kit at a process corner."""
    if process not in LIBS:
        raise SimulationError(f"unknown process {process!r}, expected one of {sorted(LIBS)}")
    libs = dict(LIBS[process])
    for kind, choice in (("res", res), ("cap", cap), ("hbt", hbt)):
        if choice is not None:
            if choice not in PASSIVE_LIBS:
                raise SimulationError(f"unknown {kind} corner {choice!r}")
            libs[kind] = f"{kind}_{choice}"
    return "\n".join([
        f".lib {MODELS}/cornerMOSlv.lib {libs['mos']}",
        f".lib {MODELS}/cornerMOShv.lib {libs['mos']}",
        f".lib {MODELS}/cornerRES.lib {libs['res']}",
        f".lib {MODELS}/cornerCAP.lib {libs['cap']}",
        f".lib {MODELS}/cornerHBT.lib {libs['hbt']}",
        f".temp {temp}",
    ])


def header(corner, temp=None):
    """Models, temperature and supply parameters of a corner.

    Under signoff the header that it writes is used as it is, so that seeds and mismatch follow it.
    A temperature other than the corner's replaces the .temp line.
    """
    path = os.environ.get("SIGNOFF_HEADER")
    if path:
        try:
            text = Path(path).read_text()
        except OSError as exc:
            raise SimulationError(f"cannot read SIGNOFF_HEADER {path}: {exc}") from exc
    else:
        text = kit_header(corner.process, corner.temp, corner.res, corner.cap, corner.hbt)
    if temp is not None:
        text = re.sub(r"(?im)^\.temp.*$", "", text) + f"\n.temp {temp}"
    return text + f"\n.param vdd={corner.vdd}\n.param vddl={corner.vddl}\n"


def cells(blocks):
    """Subcircuits of the given blocks: signoff's netlist under signoff, else the schematics."""
    path = os.environ.get("SIGNOFF_NETLIST")
    if path:
        try:
            return Path(path).read_text()
        except OSError as exc:
            raise SimulationError(f"cannot read SIGNOFF_NETLIST {path}: {exc}") from exc
    return "\n".join(f'.include "{ROOT}/blocks/{block}.sp"' for block in blocks) + "\n"


# RUNS

def place_spiceinit(folder, source=SPICEINIT):
    """The kit's .spiceinit in folder, replaced whole. Runs that share a folder start side by side,
    and a plain copy over the file truncates it first: an ngspice starting then read it empty and
    loaded none of the kit's compiled models (the loop bench in the CI run of f5900de, every corner)."""
    staged = Path(folder) / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
    shutil.copy(source, staged)
    os.replace(staged, Path(folder) / ".spiceinit")


@dataclass
class Run:
    folder: Path
    log: str
    seconds: float
    points: int


def run(deck, folder=None, name="run", outputs=(), check=(), stops=False):
    """Run a deck in batch mode in its own folder, one thread.

    Fails on a non-zero exit, on an error line in the log, on a missing output file and on any of
    the check strings in the log. Returns the run and {output: array} of the wrdata files. With
    stops the deck may pause its transient with stop and resume, which ngspice logs as an
    interruption.
    """
    own = folder is None
    folder = Path(folder or tempfile.mkdtemp(prefix="ngspice_"))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        if "num_threads=1" not in deck:
            raise SimulationError(f"{name}: the deck must set num_threads=1")
        place_spiceinit(folder)
        (folder / f"{name}.sp").write_text(deck)
        env = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
        began = time.time()
        proc = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=env, capture_output=True, text=True)
        seconds = time.time() - began
        log = proc.stdout + proc.stderr
        (folder / f"{name}.log").write_text(log)
        if proc.returncode != 0:
            raise SimulationError(f"ngspice failed on {name} in {folder}:\n{log[-2000:]}")
        bad = [line for line in log.splitlines()
               if re.match(r"\s*(error|fatal)\b", line, re.I)
               or ("simulation interrupted" in line.lower() and not stops)
               or "timestep too small" in line.lower()]
        bad += [text for text in check if text in log]
        if bad:
            raise SimulationError(f"ngspice reported on {name} in {folder}: {bad[:3]}")
        data = {}
        for output in outputs:
            path = folder / output
            if not path.exists():
                raise SimulationError(f"ngspice wrote no {output} in {folder}:\n{log[-2000:]}")
            data[output] = np.loadtxt(path, ndmin=2)
        points = re.findall(r"No\. of Data Rows\s*:\s*(\d+)", log)
        return Run(folder=folder, log=log, seconds=seconds, points=int(points[-1]) if points else 0), data
    finally:
        if own:
            shutil.rmtree(folder, ignore_errors=True)
