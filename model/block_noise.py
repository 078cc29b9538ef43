import math
from pathlib import Path

import numpy as np

from measure.wave import MeasureError, crossings, read_wrdata
from model import isf
from sim import ngspice

PUMP_CURRENT_STEP = 0.2
PUMP_CURRENT_BASE = 0.6
PUMP_CURRENT_UNIT = 150e-6
EDGE_STEPS_PER_CYCLE = 50
EDGE_NOISE_GRID = "dec 5 1e4 1e11"
FEEDBACK_CYCLES = 2
START = 1.5e-9
LO_CYCLES = 24
SOURCE_RESISTANCE = 50
MIXER_LOAD = 100e-15

# The chain is a level above its cells, so it is included beside them and never listed as a cell.
CHAIN = f'.include "{ngspice.ROOT / "blocks" / "presc_chain.sp"}"'

CHAIN_STAGES = [("cell1", "xchain.out1p", "xchain.out1n"), ("cell2", "xchain.out2p", "xchain.out2n"),
                ("cell3", "xchain.out3p", "xchain.out3n"), ("cell4", "fbp", "fbn")]
LO_STAGES = [("quad_div2", "ip", "in"), ("lo_buf", "i_p", "i_n")]


def pump_code(icp):
    code = round((icp / PUMP_CURRENT_UNIT - PUMP_CURRENT_BASE) / PUMP_CURRENT_STEP)
    if not 0 <= code <= 3:
        raise MeasureError(f"pump current {icp * 1e6:.1f} uA matches no cp_code")
    return code


def noise_sum(vectors):
    """Total output noise power density, the sum of every device's own total."""
    spectra = isf.device_spectra(vectors)
    return vectors["frequency"], sum(spectra.values())


# PUMP

def bias_feed(pump_net):
    """The bias block with its pump output on pump_net and every other output on a diode load, so
    that the pump runs at the corner's own current and carries the bias block's noise."""
    outputs = ["ibias_vco", "ibias_pd", "ibias_qd", "ibias_bufi", "ibias_bufq", "ibias_ps1", "ibias_ps2",
               "ibias_ps3", "ibias_ps4", "ibias_c2c", "ibias_cp", "ibias_vcm"]
    nets = [pump_net if name == "ibias_cp" else f"spare_{name}" for name in outputs]
    return [f"Xbias en {' '.join(nets)} vbias vvar vmid vthr vdd vddl 0 bias",
            *[f"XMload_{net} {net} {net} 0 0 sg13_lv_nmos w=5u l=0.5u" for net in nets if net != pump_net]]


def pump_deck(corner, code, vctrl):
    return "\n".join([
        "pump current noise at the lock point with both sources on",
        ngspice.header(corner),
        ngspice.cells(["cp", "bias"]),
        "Vdd vdd 0 {vdd}",
        "Vddl vddl 0 {vddl}",
        "Ven en 0 {vddl}",
        *bias_feed("ibias"),
        "Vup up 0 {vddl}",
        "Vupb upb 0 0",
        "Vdn dn 0 {vddl}",
        "Vdnb dnb 0 0",
        f"Vcode0 code0 0 {{vddl * {code & 1}}}",
        f"Vcode1 code1 0 {{vddl * {code >> 1}}}",
        "Xcp up upb dn dnb out ibias en code0 code1 vddl 0 cp",
        f"Vout out 0 dc {vctrl:.6f} ac 1",
        "Hout hout 0 Vout 1",
        ".control",
        "set num_threads=1",
        "set filetype=ascii",
        f"noise v(hout) Vout {isf.noise_grid()} 1",
        "setplot noise1",
        "write pump.raw",
        ".endc",
        ".end",
    ])


def pump_noise(corner, code, vctrl, folder):
    """Output current noise density of the pump into vctrl, both sources on."""
    ngspice.run(pump_deck(corner, code, vctrl), folder=folder, name="pump")
    return noise_sum(isf.read_raw(Path(folder) / "pump.raw"))


# DIVIDER EDGES

def drive(frequency, amplitude):
    return "\n".join([
        f"Btank_p tank_p 0 V = {{vdd}} + {amplitude:.6f} * min(time / 0.5n, 1) * sin(2 * pi * {frequency:.6e} * time)",
        f"Btank_n tank_n 0 V = {{vdd}} - {amplitude:.6f} * min(time / 0.5n, 1) * sin(2 * pi * {frequency:.6e} * time)",
        f"Rtank_p tank_p ckp {SOURCE_RESISTANCE}",
        f"Rtank_n tank_n ckn {SOURCE_RESISTANCE}",
    ])


def feedback_circuit(ratio):
    program = [(ratio - 16) >> bit & 1 for bit in range(4)]
    return "\n".join([
        "Vdd vdd 0 {vdd}",
        "Vddl vddl 0 {vddl}",
        "Vreset rst_n 0 {vddl}",
        *[f"Vprogram{bit} p{bit} 0 {{vddl * {program[bit]}}}" for bit in range(4)],
        *[f"Ibias{k} vdd ibias{k} 50u" for k in range(1, 5)],
        "Ibias_c2c vddl ibias_c2c 50u",
        "Xchain ckp ckn p0 p1 p2 p3 fbp fbn ibias1 ibias2 ibias3 ibias4 vdd vddl 0 presc_chain",
        "Xconvert fbp fbn fb ibias_c2c vdd vddl 0 cml2cmos",
        "Xdivide fb divided rst_n vddl 0 div4",
        "Xmonitor fb ok vddl 0 edgemon",
        "Cpfd fb 0 5f",
        "Clogic_divided divided 0 5f",
        "Clogic_ok ok 0 5f",
    ])


def lo_circuit():
    return "\n".join([
        "Vdd vdd 0 {vdd}",
        "Ibias_quad vdd ibias_quad 50u",
        "Ibias_i vdd ibias_i 50u",
        "Ibias_q vdd ibias_q 50u",
        "Xquad ckp ckn ip in qp qn ibias_quad vdd 0 quad_div2",
        "Xbuffer_i ip in i_p i_n ibias_i vdd 0 lo_buf",
        "Xbuffer_q qp qn q_p q_n ibias_q vdd 0 lo_buf",
        *[f"Cmixer_{node} {node} 0 {MIXER_LOAD:.3e}" for node in ("i_p", "i_n", "q_p", "q_n")],
    ])


def edge_deck(title, corner, cells, circuit, frequency, amplitude, stop, nodes, includes=""):
    step = 1 / (EDGE_STEPS_PER_CYCLE * frequency)
    return "\n".join([
        title,
        ngspice.header(corner),
        ngspice.cells(cells),
        includes,
        drive(frequency, amplitude),
        circuit,
        ".control",
        "set num_threads=1",
        f"tran {step:.6e} {stop:.6e} 0 {step:.6e}",
        "wrdata edges.dat " + " ".join(f"v({node})" for node in nodes),
        ".endc",
        ".end",
    ])


def noise_deck(title, corner, cells, circuit, outputs, includes=""):
    """Output noise of each stage with the clock held at its common mode, where the pairs balance."""
    lines = [
        title,
        ngspice.header(corner),
        ngspice.cells(cells),
        includes,
        "Vclock_p ckp 0 dc {vdd} ac 1",
        "Vclock_n ckn 0 {vdd}",
        circuit,
        ".control",
        "set num_threads=1",
        "set filetype=ascii",
    ]
    for number, (name, positive, negative) in enumerate(outputs):
        output = f"v({positive},{negative})" if negative else f"v({positive})"
        lines += [f"noise {output} Vclock_p {EDGE_NOISE_GRID} 1",
                  f"setplot noise{2 * number + 1}",
                  f"write noise_{name}.raw"]
    lines += [".endc", ".end"]
    return "\n".join(lines)


def crossing_slopes(time, signal, level, start):
    """Magnitude of the slope at every crossing of level after start, both edges."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    edges = crossings(time, signal, level, "both")
    edges = edges[edges >= start]
    if edges.size < 2:
        raise MeasureError(f"only {edges.size} crossings after {start * 1e9:.2f} ns")
    slope = np.gradient(signal, time)
    return np.abs(np.interp(edges, time, slope))


def edge_jitter(noise_power, slopes):
    """RMS time jitter of an edge: output noise over the slope where it crosses."""
    slopes = np.asarray(slopes, dtype=float)
    if noise_power < 0 or slopes.size == 0 or np.any(slopes <= 0):
        raise MeasureError("edge jitter needs a noise power and positive slopes")
    return math.sqrt(noise_power) / float(np.median(slopes))


def stage_jitters(folder, stages, wave, start, levels):
    result = {}
    for (name, positive, negative), level in zip(stages, levels):
        vectors = isf.read_raw(Path(folder) / f"noise_{name}.raw")
        frequency, density = noise_sum(vectors)
        power = integrate_linear(frequency, density)
        signal = wave[positive] - (wave[negative] if negative else 0)
        result[name] = edge_jitter(power, crossing_slopes(wave["time"], signal, level, start))
    return result


def integrate_linear(f, density):
    f = np.asarray(f, dtype=float)
    density = np.asarray(density, dtype=float)
    return float(np.sum(0.5 * (density[1:] + density[:-1]) * np.diff(f)))


def converter_deck(corner, common_mode):
    """cml2cmos alone with its inputs held where the feedback crosses, for the gain and noise of its
    input stage. With the inputs balanced its inverters can sit at a rail, where the gain to fb
    says nothing about the edge, so the first stage's output is taken and the inverters' own
    noise, small behind that gain, is left out."""
    return "\n".join([
        "cml2cmos noise at the feedback crossing",
        ngspice.header(corner),
        ngspice.cells(["cml2cmos", "div4", "edgemon"]),
        "Vdd vdd 0 {vdd}",
        "Vddl vddl 0 {vddl}",
        "Vreset rst_n 0 {vddl}",
        "Ibias_c2c vddl ibias_c2c 50u",
        f"Vin_p fbp 0 dc {common_mode:.6f} ac 1",
        f"Vin_n fbn 0 {common_mode:.6f}",
        "Xconvert fbp fbn fb ibias_c2c vdd vddl 0 cml2cmos",
        "Xdivide fb divided rst_n vddl 0 div4",
        "Xmonitor fb ok vddl 0 edgemon",
        "Cpfd fb 0 5f",
        ".control",
        "set num_threads=1",
        "set filetype=ascii",
        f"noise v(xconvert.amplified) Vin_p {EDGE_NOISE_GRID} 1",
        "setplot noise1",
        "write noise_cml2cmos.raw",
        ".endc",
        ".end",
    ])


def converter_jitter(vectors, input_slopes):
    """Edge jitter of a stage taken at its input: the output noise referred back through the
    mid-band gain, over the slope of the input. The output slope of a CMOS stage is far below its
    small-signal gain times the input slope, so the output ratio would overstate it."""
    frequency, density = noise_sum(vectors)
    gain = float(np.max(vectors["onoise_spectrum"] / vectors["inoise_spectrum"]))
    if not gain > 0:
        raise MeasureError("cml2cmos shows no gain at the feedback crossing")
    return edge_jitter(integrate_linear(frequency, density) / gain ** 2, input_slopes)


def feedback_jitter(corner, ratio, frequency, amplitude, folder):
    """Edge jitter of the feedback: the ripple chain adds each cell's own, then cml2cmos.

    div4 and edgemon only load fb here. Their edges clock lo_ctrl and never reach the phase detector.
    """
    cells = ["presc23", "cml2cmos", "div4", "edgemon"]
    circuit = feedback_circuit(ratio)
    nodes = [node for _, positive, negative in CHAIN_STAGES for node in (positive, negative)]
    stop = FEEDBACK_CYCLES * ratio / frequency + START
    ngspice.run(edge_deck("feedback edges for the jitter estimate", corner, cells, circuit,
                          frequency, amplitude, stop, nodes, CHAIN), folder=folder, name="feedback_edges")
    wave = read_wrdata(Path(folder) / "edges.dat", nodes)
    ngspice.run(noise_deck("feedback stage noise for the jitter estimate", corner, cells, circuit, CHAIN_STAGES,
                           CHAIN), folder=folder, name="feedback_noise")
    jitters = stage_jitters(folder, CHAIN_STAGES, wave, START, [0.0] * len(CHAIN_STAGES))

    settled = wave["time"] >= START
    common_mode = float(np.mean(0.5 * (wave["fbp"] + wave["fbn"])[settled]))
    ngspice.run(converter_deck(corner, common_mode), folder=folder, name="converter_noise")
    input_slopes = crossing_slopes(wave["time"], wave["fbp"] - wave["fbn"], 0.0, START)
    jitters["cml2cmos"] = converter_jitter(isf.read_raw(Path(folder) / "noise_cml2cmos.raw"), input_slopes)
    return math.sqrt(sum(value ** 2 for value in jitters.values())), jitters


def lo_jitter(corner, frequency, amplitude, folder):
    """Edge jitter that quad_div2 and lo_buf add at the LO output."""
    cells = ["quad_div2", "lo_buf"]
    circuit = lo_circuit()
    nodes = [node for _, positive, negative in LO_STAGES for node in (positive, negative)]
    stop = LO_CYCLES / frequency + 1e-9
    ngspice.run(edge_deck("LO divider edges for the jitter estimate", corner, cells,
                          circuit + "\nIkick 0 ip pulse(0 200u 20p 10p 10p 50p 1)",
                          frequency, amplitude, stop, nodes), folder=folder, name="lo_edges")
    wave = read_wrdata(Path(folder) / "edges.dat", nodes)
    ngspice.run(noise_deck("LO divider stage noise for the jitter estimate", corner, cells, circuit, LO_STAGES),
                folder=folder, name="lo_noise")
    jitters = stage_jitters(folder, LO_STAGES, wave, 1e-9, [0.0, 0.0])
    return math.sqrt(sum(value ** 2 for value in jitters.values())), jitters
