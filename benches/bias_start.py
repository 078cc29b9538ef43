"""Figures of the bias start-up bench from the waveforms that its deck writes."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.settle import edge_time, final_value, settling_time  # noqa: E402
from measure.wave import MeasureError, read_wrdata  # noqa: E402

OUTPUTS = ["vco", "pd", "qd", "bufi", "bufq", "ps1", "ps2", "ps3", "ps4", "c2c", "cp", "vcm"]
START = ["en", "vref", "vbias", "vvar", "vmid", "vthr"] + [f"ibias_{name}" for name in OUTPUTS] + ["idd", "iddl"]
SETTLED = ["vbias", "vvar", "vmid", "vthr", "ibias_vco"]

# the last half microsecond of the run gives the final values
WINDOW = 0.5e-6


def figures(folder, vdd, vddl):
    start = read_wrdata(Path(folder) / "start.dat", START)
    sweep = read_wrdata(Path(folder) / "temperature.dat", ["vref", "vvar", "vbias", "ibias_vco"])
    time = start["time"]
    edge = edge_time(time, start["en"], 0.5 * vddl)
    result = {}

    # SETTLING FROM THE ENABLE EDGE
    for name in SETTLED:
        result[f"{name}_settle_ns"] = settling_time(time, start[name], edge, 0.01, WINDOW) * 1e9

    # SETTLED VALUES
    for name in ["vbias", "vvar", "vmid", "vthr"]:
        result[f"{name}_v"] = final_value(time, start[name], WINDOW)
    for name in OUTPUTS:
        result[f"ibias_{name}_ua"] = final_value(time, start[f"ibias_{name}"], WINDOW) * 1e6
    supply = -(final_value(time, start["idd"], WINDOW) * vdd + final_value(time, start["iddl"], WINDOW) * vddl)
    result["bias_mw"] = supply * 1e3

    # OFF STATE BEFORE THE EDGE
    before = (time > 0.2 * edge) & (time < 0.9 * edge)
    if np.count_nonzero(before) < 2:
        raise MeasureError("too few points before the enable edge for the off current")
    result["off_na"] = -float(np.mean(start["idd"][before] + start["iddl"][before])) * 1e9

    # OVER TEMPERATURE
    result["vref_v"] = final_value(time, start["vref"], WINDOW)
    result["vref_spread_mv"] = float(np.ptp(sweep["vref"])) * 1e3
    result["vvar_spread_mv"] = float(np.ptp(sweep["vvar"])) * 1e3
    result["vbias_below_vdd_v"] = vdd - result["vbias_v"]
    result["vbias_spread_mv"] = float(np.ptp(sweep["vbias"])) * 1e3
    noise = read_wrdata(Path(folder) / "noise.dat", ["vvar"])
    for frequency in (1e6, 4e6, 10e6):
        if not noise["time"][0] <= frequency <= noise["time"][-1]:
            raise MeasureError(f"noise run does not reach {frequency:g} Hz")
        density = np.exp(np.interp(np.log(frequency), np.log(noise["time"]), np.log(noise["vvar"])))
        result[f"vvar_noise_{frequency / 1e6:.0f}mhz_nv"] = density * 1e9
    current = sweep["ibias_vco"]
    result["ibias_vco_spread_pct"] = float(np.ptp(current) / np.mean(current)) * 100
    return result


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        vddl = float(os.environ["SIGNOFF_VDDL"])
    except (KeyError, ValueError) as exc:
        print(f"bias_start: missing or bad environment ({exc})", file=sys.stderr)
        return 2
    try:
        result = figures(folder, vdd, vddl)
    except MeasureError as exc:
        print(f"bias_start: {exc}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
