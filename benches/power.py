#!/usr/bin/env python3
"""Supply power of the whole chip near lock: the analog top on transistors and lo_ctrl's gate netlist."""

import argparse
from concurrent.futures import ThreadPoolExecutor
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.loop.fit import SEED  # noqa: E402
from measure.power import cycle_window, supply_power, total_power  # noqa: E402
from measure.wave import MeasureError, frequency, read_wrdata  # noqa: E402
from sim.ngspice import (PDK_ROOT, SimulationError, cells, corner_from_env, corner_named, header,  # noqa: E402
                         run)

CHIP_DECK = ROOT / "benches" / "power.sp"
GATES = ROOT / "build" / "flow" / "lo_ctrl.sp"
LOCK_STATE = ROOT / "build" / "flow" / "lo_ctrl_lock.ic"
STDCELLS = PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
BLOCKS = ("coil_pi", "vco", "peakdet", "quad_div2", "lo_buf", "presc23", "cml2cmos", "div4", "edgemon",
          "pfd", "cp", "lpf", "vcmon", "bias")

F_REF = 350e6
LOGIC_PERIOD = 4 / F_REF
LOCK_CODES = {"band": 1, "trim": 11, "hold": 0, "cp_en": 1, "lock": 1}

# the oscillator needs the first reference cycles to reach its amplitude
CHIP_CYCLES = 4
CHIP_COLUMNS = ["ref", "idd", "iddl", "tp", "tn"]
LOGIC_COLUMNS = ["clk", "iddl", "clk_drive", "iclk", "fb4_drive", "ifb4", "band0", "band1", "band2",
                 "trim0", "trim1", "trim2", "trim3", "trim4", "hold", "cp_en", "lock"]


class BenchError(RuntimeError):
    pass


# DECKS

def chip_deck(corner):
    """benches/power.sp with the corner's models and the analog cells after its title line, and the
    stored seed's .nodeset lines as the operating point's start."""
    if not SEED.is_file():
        raise BenchError(f"{SEED} is missing; benches/loop.py --write-seed writes it")
    seed = "\n".join(line for line in SEED.read_text().splitlines() if line.startswith(".nodeset"))
    if not seed:
        raise BenchError(f"{SEED} holds no .nodeset line")
    title, _, body = CHIP_DECK.read_text().partition("\n")
    body = body.replace("$ROOT", str(ROOT))
    if "\n.control" not in body:
        raise BenchError(f"{CHIP_DECK} has no .control block")
    body = body.replace("\n.control", "\n" + seed + "\n.control", 1)
    return "\n".join([title, header(corner), cells(BLOCKS), body])


def logic_deck(corner):
    for path, step in ((GATES, "flow/gate_netlist.py"), (LOCK_STATE, "flow/lock_state.py")):
        if not path.is_file():
            raise BenchError(f"{path} is missing; make flow ({step}) writes it from the routed netlist")
    period = LOGIC_PERIOD
    high = period / 2 - 50e-12
    # Every node of the gate netlist, cell internals included, gets its level in lock as an .ic. A
    # nodeset is not enough, because gmin stepping starts from zero and resets every flip-flop.
    return f"""lo_ctrl in lock, gate netlist on the kit's standard cells
{header(corner)}
.include "{STDCELLS}"
.include "{GATES}"

* SUPPLY
Vddl vddl 0 {{vddl}}

* A 1 TOhm shunt on every node lets the operating point converge without gmin stepping.
.options rshunt=1e12 itl1=1000

* CLOCKS
* The sources drive the roots of the routed clock trees through 100 Ohm, and their power is counted
* with the logic.
Vclk clk_drive 0 pulse(0 {{vddl}} 0.2n 50p 50p {high:.6g} {period:.6g})
Rclk clk_drive clk 100
Vfb4 fb4_drive 0 pulse(0 {{vddl}} 3.2n 50p 50p {high:.6g} {period:.6g})
Rfb4 fb4_drive fb4 100

* INPUTS IN LOCK
Vhigh high 0 {{vddl}}
Rrst_n high rst_n 1k
Rref_ok high ref_ok 1k
Rfb_ok high fb_ok 1k
Ramp_hi 0 amp_hi 1k
Rfar 0 far 1k
Rvc_lo 0 vc_lo 1k
Rvc_hi 0 vc_hi 1k
Rsclk 0 spi_sclk 1k
Rcsb high spi_csb 1k
Rmosi 0 spi_mosi 1k

Xlogic clk rst_n ref_ok fb_ok fb4 amp_hi far vc_lo vc_hi spi_sclk spi_csb spi_mosi spi_miso
+ band0 band1 band2 trim0 trim1 trim2 trim3 trim4 p0 p1 p2 p3 cp_code0 cp_code1 hold cp_en far_clr bias_en lock
+ vddl 0 lo_ctrl

* LOADS OF LO_TOP AND THE PADS
Cband0 band0 0 5f
Cband1 band1 0 5f
Cband2 band2 0 5f
Ctrim0 trim0 0 5f
Ctrim1 trim1 0 5f
Ctrim2 trim2 0 5f
Ctrim3 trim3 0 5f
Ctrim4 trim4 0 5f
Cp0 p0 0 5f
Cp1 p1 0 5f
Cp2 p2 0 5f
Cp3 p3 0 5f
Ccp_code0 cp_code0 0 5f
Ccp_code1 cp_code1 0 5f
Chold hold 0 5f
Ccp_en cp_en 0 5f
Cfar_clr far_clr 0 5f
Cbias_en bias_en 0 5f
Clock lock 0 5f
Cmiso spi_miso 0 5f

* STATE IN LOCK
.include "{LOCK_STATE}"

.control
set num_threads=1
* KLU, because the default solver took a third longer on the gate netlist's operating point. Only .noise
* needs the default.
option method=trap klu
tran 5p {0.2e-9 + period + 0.3e-9:.6g} 0 20p
wrdata logic.dat v(clk) i(Vddl) v(clk_drive) i(Vclk) v(fb4_drive) i(Vfb4) v(band0) v(band1) v(band2) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(hold) v(cp_en) v(lock)
.endc
.end
"""


def check_operating_point(log):
    """The chip deck's operating point must come from source stepping. A transient operating point
    is a fallback whose end state need not be a DC solution, so it fails the bench."""
    if "Transient op started" in log:
        raise BenchError("the chip's operating point fell back to a transient operating point, because "
                         "source stepping failed; see chip.log")
    if "Source stepping completed" not in log:
        raise BenchError("chip.log does not show the chip's operating point found by source stepping")


def run_chip(corner, folder):
    (Path(folder) / "chip.log").unlink(missing_ok=True)
    try:
        chip_run, _ = run(chip_deck(corner), folder, "chip", outputs=("power.dat",), stops=True)
    except SimulationError:
        log = Path(folder) / "chip.log"
        if log.is_file():
            check_operating_point(log.read_text())
        raise
    check_operating_point(chip_run.log)
    return chip_run


# REDUCTION

def code(wave, prefix, bits, level):
    """Binary code on the logic's outputs at the last time point, lowest bit first."""
    return sum(int(wave[f"{prefix}{bit}"][-1] > level) << bit for bit in range(bits))


def chip_figures(path, vdd, vddl):
    wave = read_wrdata(path, CHIP_COLUMNS)
    time = wave["time"]
    start, end = cycle_window(time, wave["ref"], 0.5 * vddl, CHIP_CYCLES)
    differential = wave["tp"] - wave["tn"]
    window = time >= start
    return {
        "vdd": supply_power(time, vdd, wave["idd"], start, end),
        "vddl": supply_power(time, vddl, wave["iddl"], start, end),
        "oscillator_ghz": frequency(time[window], differential[window]) * 1e-9,
        "tank_peak_diff_v": 0.5 * float(np.ptp(differential[window])),
    }


def logic_figures(path, vddl):
    """Logic power over its last whole clock cycle, with the charge of its clock pins."""
    wave = read_wrdata(path, LOGIC_COLUMNS)
    time = wave["time"]
    start, end = cycle_window(time, wave["clk"], 0.5 * vddl, 1)
    level = 0.5 * vddl
    held = {
        "band": code(wave, "band", 3, level),
        "trim": code(wave, "trim", 5, level),
        "hold": int(wave["hold"][-1] > level),
        "cp_en": int(wave["cp_en"][-1] > level),
        "lock": int(wave["lock"][-1] > level),
    }
    if held != LOCK_CODES:
        raise MeasureError(f"the logic left its lock state: {held}, expected {LOCK_CODES}")
    return {
        "supply": supply_power(time, vddl, wave["iddl"], start, end),
        "clocks": supply_power(time, wave["clk_drive"], wave["iclk"], start, end)
        + supply_power(time, wave["fb4_drive"], wave["ifb4"], start, end),
        **held,
    }


def figures(chip, logic):
    """Printed figures in mW from the two reductions, in W."""
    logic_w = total_power({"logic supply": logic["supply"], "logic clocks": logic["clocks"]})
    total = total_power({"vdd": chip["vdd"], "vddl": chip["vddl"], "logic": logic_w})
    return {
        "total_mw": total * 1e3,
        "vdd_mw": chip["vdd"] * 1e3,
        "vddl_mw": chip["vddl"] * 1e3,
        "logic_mw": logic_w * 1e3,
        "logic_clock_mw": logic["clocks"] * 1e3,
        "oscillator_ghz": chip["oscillator_ghz"],
        "tank_peak_diff_v": chip["tank_peak_diff_v"],
        "logic_band": logic["band"],
        "logic_trim": logic["trim"],
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="corner name when run outside signoff")
    arguments = parser.parse_args()
    try:
        if arguments.corner:
            corner = corner_named(arguments.corner)
            folder = ROOT / "build" / "power" / corner.name
        else:
            corner = corner_from_env()
            folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "power" / corner.name))
        # The logic runs in a deck of its own at its own time step, because its 16 thousand devices
        # at the oscillator's 1.8 ps step would take over an hour.
        # The two decks share nothing, so they run side by side.
        with ThreadPoolExecutor(max_workers=2) as pool:
            chip_job = pool.submit(run_chip, corner, folder)
            logic_job = pool.submit(run, logic_deck(corner), folder, "logic", outputs=("logic.dat",))
            chip_run, (logic_run, _) = chip_job.result(), logic_job.result()
        chip = chip_figures(folder / "power.dat", corner.vdd, corner.vddl)
        logic = logic_figures(folder / "logic.dat", corner.vddl)
        result = figures(chip, logic)
    except (BenchError, SimulationError, MeasureError) as exc:
        print(f"power: {exc}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    print(f"chip_run_s = {chip_run.seconds:.1f}")
    print(f"logic_run_s = {logic_run.seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
