#!/usr/bin/env python3
"""Pump, hold capacitor, leak and share pulse of the missing-edge detector."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sizing.tables import header, run_ngspice  # noqa: E402

CLOCK = 350e6
CMIM = 1.5e-15              # F per um2
BUCKET = 6 * 6 * CMIM
HOLD = 8.2 * 8.2 * CMIM
LEAK = 160e3
LEAK_CAPACITANCE = 60e-15   # half the leak resistor's own capacitance plus the Schmitt gates
LOW_THRESHOLD = 0.45        # Schmitt falling threshold near vddl / 3
CORNERS = {"tt": (27, 1.2), "ss": (105, 1.14), "ff": (-40, 1.26)}


def pulse_width(corner):
    """Width of the share pulse from three long inverters and the NAND."""
    temp, vddl = CORNERS[corner]
    stages = []
    for index, (source, sink) in enumerate((("clk", "d1"), ("d1", "d2"), ("d2", "d3"))):
        stages.append(f"XMn{index} {sink} {source} 0 0 sg13_lv_nmos w=0.3u l=0.5u ng=1\n"
                      f"XMp{index} {sink} {source} vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1")
    deck = f"""share pulse
{header(corner, temp)}
Vdd vdd 0 {vddl}
Vclk clk 0 pulse(0 {vddl} 100p 60p 60p 1.37n 2.857n)
{chr(10).join(stages)}
.control
set num_threads=1
tran 2p 2.5n
meas tran width trig v(clk) val={vddl / 2} rise=1 targ v(d3) val={vddl / 2} fall=1
let widths = width
wrdata pulse.dat widths
.endc
.end
"""
    return float(run_ngspice(deck, ["pulse.dat"])["pulse.dat"][0, 1])


def main():
    pump = CLOCK * BUCKET
    settled = 1.2 * LEAK * pump / (1 + LEAK * pump)
    constant = LEAK * (HOLD + LEAK_CAPACITANCE)
    timeout = constant * math.log(settled / LOW_THRESHOLD)
    print(f"pump {pump * 1e6:.1f} uS against the {LEAK / 1e3:.0f} kOhm leak: hold settles near {settled:.2f} V")
    print(f"time constant {constant * 1e9:.1f} ns, falls to {LOW_THRESHOLD} V in {timeout * 1e9:.1f} ns at typical")
    print(f"leak power {settled ** 2 / LEAK * 1e6:.1f} uW")
    for corner in CORNERS:
        width = pulse_width(corner)
        print(f"{corner}: share pulse {width * 1e12:.0f} ps, "
              f"{width / (2.5e3 * BUCKET * HOLD / (BUCKET + HOLD)):.1f} time constants of the 2 um share switch")


if __name__ == "__main__":
    main()
