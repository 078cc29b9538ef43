"""gm/ID, gm/IC and fT tables of the kit's devices, made with ngspice."""

import os
import shutil
import subprocess
import tempfile
from pathlib import Path

import numpy as np

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
SPICEINIT = KIT / "libs.tech" / "ngspice" / ".spiceinit"

CORNER_LIBS = {
    "tt": dict(mos="mos_tt", res="res_typ", cap="cap_typ", hbt="hbt_typ"),
    "ss": dict(mos="mos_ss", res="res_wcs", cap="cap_wcs", hbt="hbt_wcs"),
    "ff": dict(mos="mos_ff", res="res_bcs", cap="cap_bcs", hbt="hbt_bcs"),
}


class SimulationError(RuntimeError):
    pass


def header(corner="tt", temp=27):
    if corner not in CORNER_LIBS:
        raise ValueError(f"unknown corner {corner!r}, expected one of {sorted(CORNER_LIBS)}")
    libs = CORNER_LIBS[corner]
    return "\n".join([
        f".lib {MODELS}/cornerMOSlv.lib {libs['mos']}",
        f".lib {MODELS}/cornerMOShv.lib {libs['mos']}",
        f".lib {MODELS}/cornerRES.lib {libs['res']}",
        f".lib {MODELS}/cornerCAP.lib {libs['cap']}",
        f".lib {MODELS}/cornerHBT.lib {libs['hbt']}",
        f".temp {temp}",
    ])


def run_ngspice(deck, outputs, workdir=None):
    """Run a deck in batch mode and return {name: array} of the wrdata files it writes."""
    own = workdir is None
    workdir = Path(workdir or tempfile.mkdtemp(prefix="sizing_"))
    try:
        shutil.copy(SPICEINIT, workdir / ".spiceinit")
        (workdir / "run.sp").write_text(deck)
        env = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2")
        proc = subprocess.run(["ngspice", "-b", "run.sp"], cwd=workdir, env=env,
                              capture_output=True, text=True, timeout=3600)
        if proc.returncode != 0:
            raise SimulationError(f"ngspice failed in {workdir}:\n{proc.stdout[-2000:]}\n{proc.stderr[-2000:]}")
        result = {}
        for name in outputs:
            path = workdir / name
            if not path.exists():
                raise SimulationError(f"ngspice wrote no {name} in {workdir}:\n{proc.stdout[-2000:]}")
            result[name] = np.loadtxt(path, ndmin=2)
        return result
    finally:
        if own:
            shutil.rmtree(workdir, ignore_errors=True)


def mos_table(kind="n", w=1e-6, l=0.13e-6, vds=0.6, corner="tt", temp=27):
    """Sweep VGS of one lv MOS at fixed VDS; return dict of vgs, id, gm, gm_id, ft."""
    if kind not in ("n", "p"):
        raise ValueError("kind must be 'n' or 'p'")
    sign = 1 if kind == "n" else -1
    device = "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"
    deck = f"""gm/ID table
{header(corner, temp)}
Vd d 0 {sign * vds}
Vg g 0 0
XM d g 0 0 {device} w={w} l={l} ng=1
.control
set num_threads=1
dc Vg 0 {sign * 1.2} {sign * 0.01}
let id = {-sign}*i(Vd)
let gm = deriv(id)*{sign}
wrdata mos.dat id gm
.endc
.end
"""
    data = run_ngspice(deck, ["mos.dat"])["mos.dat"]
    vgs = np.abs(data[:, 0])
    current = data[:, 1]
    gm = data[:, 3]
    valid = current > 1e-12
    gm_id = np.where(valid, gm / np.maximum(current, 1e-30), np.nan)
    return dict(vgs=vgs, id=current, gm=gm, gm_id=gm_id, id_w=current / w)


def npn_table(nx=1, vce=0.8, corner="tt", temp=27):
    """Sweep VBE of one npn13G2 at fixed VCE; return dict of vbe, ic, gm, gm_ic, ft."""
    deck = f"""npn table
{header(corner, temp)}
Vc c 0 {vce}
Vb b 0 0.7
XQ c b 0 0 npn13G2 Nx={nx}
.control
set num_threads=1
dc Vb 0.6 1.0 0.005
let ic = -i(Vc)
let gm = deriv(ic)
wrdata npn.dat ic gm
.endc
.end
"""
    data = run_ngspice(deck, ["npn.dat"])["npn.dat"]
    vbe = data[:, 0]
    ic = data[:, 1]
    gm = data[:, 3]
    return dict(vbe=vbe, ic=ic, gm=gm, gm_ic=gm / np.maximum(ic, 1e-30))


def lookup(table, x_name, x, y_name):
    """Interpolate y at x along a monotonic part of a table."""
    xs = np.asarray(table[x_name])
    ys = np.asarray(table[y_name])
    order = np.argsort(xs)
    return float(np.interp(x, xs[order], ys[order]))


if __name__ == "__main__":
    n = mos_table("n")
    print("nmos gm/id at id/w=10 A/m:", lookup(n, "id_w", 10.0, "gm_id"))
    q = npn_table()
    print("npn vbe at 1 mA:", lookup(q, "ic", 1e-3, "vbe"))
