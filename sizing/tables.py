"""gm/ID, gm/IC and fT tables of the kit's devices, made with ngspice."""

import numpy as np

from sim.ngspice import MODELS, SimulationError, kit_header, run


def header(process="tt", temp=27):
    return kit_header(process, temp)


def run_ngspice(deck, outputs, workdir=None):
    """Run a deck in batch mode and return {name: array} of the wrdata files it writes."""
    return run(deck, workdir, "run", outputs)[1]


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


def width_for(table, gm_id, current):
    """Width that carries current at the given gm/ID, from a table made at width w=1 um."""
    valid = np.asarray(table["id"]) > 1e-12
    density = lookup({"g": -np.asarray(table["gm_id"])[valid], "d": np.asarray(table["id_w"])[valid]},
                     "g", -gm_id, "d")
    return current / density


def vgs_for(table, current_density):
    """Gate-source voltage at a current per width (A/m) along a table."""
    valid = np.asarray(table["id"]) > 1e-12
    return lookup({"d": np.asarray(table["id_w"])[valid], "v": np.asarray(table["vgs"])[valid]},
                  "d", current_density, "v")


def chain_delay(stages, length, wn=0.42e-6, wp=0.42e-6, load=2e-15, corner="tt", temp=27, vdd=1.2):
    """Delay of a chain of equal inverters from a 50 ps input edge, averaged over both edges."""
    lines = [f"inverter chain\n{header(corner, temp)}", f"Vdd vdd 0 {vdd}",
             f"Vin n0 0 pulse(0 {vdd} 0.2n 50p 50p 4n 8n)"]
    for index in range(stages):
        lines.append(f"XP{index} n{index + 1} n{index} vdd vdd sg13_lv_pmos w={wp} l={length}")
        lines.append(f"XN{index} n{index + 1} n{index} 0 0 sg13_lv_nmos w={wn} l={length}")
    lines.append(f"Cload n{stages} 0 {load}")
    edge = "rise" if stages % 2 == 0 else "fall"
    other = "fall" if edge == "rise" else "rise"
    lines += [".control", "set num_threads=1", "tran 2p 8n",
              f"meas tran first trig v(n0) val={vdd / 2} rise=1 targ v(n{stages}) val={vdd / 2} {edge}=1",
              f"meas tran second trig v(n0) val={vdd / 2} fall=1 targ v(n{stages}) val={vdd / 2} {other}=1",
              'echo "$&first $&second" > delay.dat', ".endc", ".end"]
    data = run_ngspice("\n".join(lines) + "\n", ["delay.dat"])["delay.dat"]
    return float(np.mean(data[0]))


if __name__ == "__main__":
    n = mos_table("n")
    print("nmos gm/id at id/w=10 A/m:", lookup(n, "id_w", 10.0, "gm_id"))
    q = npn_table()
    print("npn vbe at 1 mA:", lookup(q, "ic", 1e-3, "vbe"))


def diode_vbe(nx=1, current=1e-6, corner="tt", temps=(-40, 27, 105)):
    """VBE of a diode-connected npn13G2 forced with a current, at each temperature; returns {temp: vbe}."""
    result = {}
    for temp in temps:
        deck = f"""npn diode
{header(corner, temp)}
Ib 0 d {current}
XQ d d 0 0 npn13G2 Nx={nx}
.control
set num_threads=1
op
wrdata vbe.dat v(d)
.endc
.end
"""
        data = run_ngspice(deck, ["vbe.dat"])["vbe.dat"]
        result[temp] = float(data[0, 1])
    return result


def rppd_resistance(w, l, corner="tt", temp=27):
    """Resistance of one straight rppd resistor from an operating point."""
    deck = f"""rppd resistance
{header(corner, temp)}
Vr a 0 1
XR a 0 0 rppd w={w} l={l} b=0
.control
set num_threads=1
op
let r = -1 / i(Vr)
wrdata rppd.dat r
.endc
.end
"""
    data = run_ngspice(deck, ["rppd.dat"])["rppd.dat"]
    return float(data[0, 1])


def rppd_length(resistance, w, corner="tt", temp=27):
    """Length of a straight rppd resistor of width w that gives the resistance."""
    short, long = 2 * w, 20 * w
    r_short = rppd_resistance(w, short, corner, temp)
    r_long = rppd_resistance(w, long, corner, temp)
    per_length = (r_long - r_short) / (long - short)
    return short + (resistance - r_short) / per_length


def mismatch_parameter(name):
    """A matching constant of the kit's lv MOS mismatch library, such as sg13g2_lv_nmos_delvto_mm."""
    text = (MODELS / "sg13g2_moslv_mismatch.lib").read_text()
    for line in text.splitlines():
        parts = line.replace("=", " ").split()
        if len(parts) >= 3 and parts[0] == ".param" and parts[1] == name:
            return float(parts[2])
    raise ValueError(f"no {name} in the kit's mismatch library")
